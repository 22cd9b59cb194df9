// Ricora reset counter
//
// EN is taken at the rising edge of CLK; every other register changes at the
// falling edge, half a clock away from any change of DEC.

module ricora_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dec,
    input  logic        en,
    input  logic        pd,
    output logic [12:0] n,
    output logic [14:0] t_last,
    output logic        over
);

    localparam logic [12:0] COUNT_FULL = 13'h1fff;
    localparam logic [14:0] INDEX_FULL = 15'h7fff;

    logic        en_taken;
    logic [14:0] index;

    logic        frame_start;
    logic        reset_seen;
    logic [14:0] index_next;
    logic [12:0] n_base;
    logic [14:0] t_last_base;
    logic        over_base;
    logic [12:0] n_next;
    logic [14:0] t_last_next;
    logic        over_next;

    // EN at the rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) en_taken <= 1'b0;
        else        en_taken <= en;
    end

    // Next state of the falling edge
    always_comb begin
        // An index of 0 in a cycle with EN taken high marks the frame's first cycle.
        frame_start = en_taken && (index == 15'd0);
        reset_seen  = en_taken && dec && !pd;

        if (!en_taken)                index_next = 15'd0;
        else if (index == INDEX_FULL) index_next = INDEX_FULL;
        else                          index_next = index + 15'd1;

        n_base      = frame_start ? 13'd0 : n;
        t_last_base = frame_start ? 15'd0 : t_last;
        over_base   = frame_start ? 1'b0  : over;

        n_next      = n_base;
        t_last_next = t_last_base;
        over_next   = over_base;
        if (reset_seen) begin
            if (n_base == COUNT_FULL) begin
                over_next = 1'b1;
            end else begin
                n_next      = n_base + 13'd1;
                t_last_next = index_next;
            end
        end
    end

    // Index and counts at the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            index  <= 15'd0;
            n      <= 13'd0;
            t_last <= 15'd0;
            over   <= 1'b0;
        end else begin
            index  <= index_next;
            n      <= n_next;
            t_last <= t_last_next;
            over   <= over_next;
        end
    end

endmodule
