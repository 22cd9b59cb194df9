// Ricora counter reset test for Icarus
//
// Four-state check: every output must be known after rst_n, before any clock
// edge, and stay known through a few counted cycles after release.

`timescale 1ns / 1ps

module counter_reset_tb;

    logic        clk;
    logic        rst_n;
    logic        dec;
    logic        en;
    logic        pd;
    logic [12:0] n;
    logic [14:0] t_last;
    logic        over;

    logic [2:0]  unknown;
    integer      unknown_count;

    ricora_counter counter (
        .clk    (clk),
        .rst_n  (rst_n),
        .dec    (dec),
        .en     (en),
        .pd     (pd),
        .n      (n),
        .t_last (t_last),
        .over   (over)
    );

    // Outputs with any bit unknown
    task automatic check(input string step);
        logic [2:0] now;
        now = {$isunknown(over), $isunknown(t_last), $isunknown(n)};
        unknown = unknown | now;
        $display("reset test: %s: n = %b, t_last = %b, over = %b", step, n, t_last, over);
    endtask

    initial begin
        unknown = 3'b000;
        clk     = 1'b0;
        dec     = 1'b0;
        en      = 1'b0;
        pd      = 1'b0;
        rst_n   = 1'bx;

        // reset with no clock edge
        #2  rst_n = 1'b0;
        #8  check("after rst_n, no clock edge");

        // release and count a few cycles
        #490 rst_n = 1'b1;
        en = 1'b1;
        repeat (6) begin
            #500 clk = 1'b1;
            #1   dec = ~dec;
            #499 clk = 1'b0;
        end
        #10 check("after six cycles");

        unknown_count = unknown[0] + unknown[1] + unknown[2];
        $display("reset_unknowns = %0d", unknown_count);
        $finish;
    end

endmodule
