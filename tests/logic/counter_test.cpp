// Ricora counter self-checking test
//
// Drives the Verilated ricora_counter with a 1 MHz clock in nanosecond steps
// and checks its outputs at every falling edge against a cycle reference
// model written from the specification, and each case against closed-form
// expected values.

#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vricora_counter.h"
#include "verilated.h"

namespace {

constexpr uint64_t HALF_NS = 500;
constexpr uint32_t COUNT_FULL = 8191;
constexpr uint32_t INDEX_FULL = 32767;

// When DEC changes relative to the rising edge of its decision
enum class Edge { Late, Same };

// Cycle reference model
struct Reference {
    bool previous_enabled = false;
    uint32_t index = 0;
    uint32_t n = 0;
    uint32_t t_last = 0;
    bool over = false;

    void clear() { *this = Reference(); }

    // One clock cycle: EN as taken at its rising edge, DEC and PD as seen at its falling edge.
    void cycle(bool en_taken, bool dec, bool pd) {
        if (!en_taken) {
            index = 0;
            previous_enabled = false;
            return;
        }
        if (!previous_enabled) {
            n = 0;
            t_last = 0;
            over = false;
        }
        previous_enabled = true;
        index = index < INDEX_FULL ? index + 1 : INDEX_FULL;
        if (dec && !pd) {
            if (n == COUNT_FULL) {
                over = true;
            } else {
                n += 1;
                t_last = index;
            }
        }
    }
};

class Bench {
  public:
    Bench() : context(new VerilatedContext), dut(new Vricora_counter(context.get())) {
        dut->clk = 0;
        dut->rst_n = 0;
        dut->dec = 0;
        dut->en = 0;
        dut->pd = 0;
        settle();
    }

    ~Bench() { dut->final(); }

    // Asynchronous reset in the low phase
    void reset() {
        advance(HALF_NS / 2);
        dut->rst_n = 0;
        settle();
        reference.clear();
        advance(HALF_NS / 2);
        dut->rst_n = 1;
        settle();
    }

    // One clock: EN is set in the low phase before the rising edge, DEC and PD after it.
    // A next_en of 0 or 1 sets EN for the next edge 250 ns after this rising edge, as a
    // source clocked on the same edge would.
    void cycle(bool en, bool dec, bool pd = false, Edge edge = Edge::Late, int next_en = -1) {
        advance(HALF_NS / 2);
        dut->en = en;
        settle();
        advance(HALF_NS / 2);
        // rising edge
        dut->clk = 1;
        if (edge == Edge::Same) {
            dut->dec = dec;
            dut->pd = pd;
        }
        bool en_taken = en;
        settle();
        // decision 1 ns after the edge
        advance(1);
        dut->dec = dec;
        dut->pd = pd;
        settle();
        advance(HALF_NS / 2 - 1);
        if (next_en >= 0) {
            dut->en = next_en;
            settle();
        }
        advance(HALF_NS / 2);
        // falling edge
        dut->clk = 0;
        settle();
        reference.cycle(en_taken, dec, pd);
        compare();
    }

    // A frame: idle cycles with EN low, then `length` cycles with EN high.
    // DEC of cycle index i comes from pattern(i); the closing edge carries close_dec.
    template <typename Pattern>
    void frame(uint32_t idle, uint32_t length, Pattern pattern, bool close_dec = false) {
        for (uint32_t i = 0; i < idle; ++i) cycle(false, true);
        for (uint32_t i = 1; i <= length; ++i) cycle(true, pattern(i));
        cycle(false, close_dec);
    }

    uint32_t n() const { return dut->n; }
    uint32_t t_last() const { return dut->t_last; }
    bool over() const { return dut->over; }
    uint64_t mismatches = 0;

    // Release rst_n in the high phase; the falling edge must not see a stale EN
    void release_reset_in_high_phase(bool dec) {
        dut->dec = dec;
        settle();
        advance(HALF_NS / 4);
        dut->rst_n = 1;
        settle();
        advance(HALF_NS / 4);
        dut->clk = 0;
        settle();
        reference.cycle(false, dec, false);
        compare();
    }

    // Assert rst_n in the high phase, with no clock edge
    void reset_in_high_phase() {
        advance(HALF_NS / 2);
        dut->en = 1;
        settle();
        advance(HALF_NS / 2);
        dut->clk = 1;
        settle();
        advance(HALF_NS / 2);
        dut->rst_n = 0;
        settle();
        reference.clear();
    }

    void release_reset_in_low_phase() {
        advance(HALF_NS / 2);
        dut->clk = 0;
        settle();
        advance(HALF_NS / 2);
        dut->rst_n = 1;
        settle();
    }

  private:
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vricora_counter> dut;
    Reference reference;

    void advance(uint64_t ns) { context->timeInc(ns); }
    void settle() { dut->eval(); }

    void compare() {
        if (dut->n == reference.n && dut->t_last == reference.t_last && dut->over == reference.over) return;
        if (mismatches < 5) {
            std::printf("    at %llu ns: n = %u, t_last = %u, over = %u; reference n = %u, t_last = %u, over = %u\n",
                        static_cast<unsigned long long>(context->time()), dut->n, dut->t_last, dut->over,
                        reference.n, reference.t_last, reference.over);
        }
        ++mismatches;
    }
};

int passed = 0;
int failed = 0;

struct Expected {
    uint32_t n;
    uint32_t t_last;
    bool over;
};

// Close a case: outputs against expected values, and no mismatch against the reference
void report(const std::string& name, const Bench& bench, const Expected& expected) {
    bool ok = bench.n() == expected.n && bench.t_last() == expected.t_last && bench.over() == expected.over &&
              bench.mismatches == 0;
    std::printf("case %-44s n = %5u (%5u), t_last = %5u (%5u), over = %u (%u), reference mismatches = %llu: %s\n",
                name.c_str(), bench.n(), expected.n, bench.t_last(), expected.t_last, bench.over(), expected.over,
                static_cast<unsigned long long>(bench.mismatches), ok ? "pass" : "FAIL");
    std::fflush(stdout);
    (ok ? passed : failed) += 1;
}

// Decision every k clocks over a frame of 30,000
void case_period(uint32_t k) {
    Bench bench;
    bench.reset();
    const uint32_t length = 30000;
    bench.frame(3, length, [k](uint32_t i) { return i % k == 0; });
    // the 8191st counted reset comes at index 8191*k when the frame saturates
    Expected expected = length / k > COUNT_FULL ? Expected{COUNT_FULL, COUNT_FULL * k, true}
                                                : Expected{length / k, (length / k) * k, false};
    // hold while EN stays low
    for (int i = 0; i < 3; ++i) bench.cycle(false, true);
    report("every " + std::to_string(k) + " clocks, frame of 30000", bench, expected);
}

// A decision at the closing edge tint is not counted
void case_closing_edge() {
    Bench bench;
    bench.reset();
    bench.frame(2, 10, [](uint32_t i) { return i == 5; }, true);
    for (int i = 0; i < 3; ++i) bench.cycle(false, true);
    report("decision at the closing edge not counted", bench, {1, 5, false});
}

// DEC is ignored while PD is high
void case_power_down() {
    Bench bench;
    bench.reset();
    for (int i = 0; i < 2; ++i) bench.cycle(false, true);
    for (uint32_t i = 1; i <= 10; ++i) {
        bool pd = (i >= 3 && i <= 6) || i == 10;
        bench.cycle(true, true, pd);
    }
    bench.cycle(false, true);
    report("DEC ignored while PD is high", bench, {5, 9, false});
}

// DEC high for one cycle, changing 1 ns after CLK rises, or with the edge itself
void case_late_decision(Edge edge, const std::string& name) {
    Bench bench;
    bench.reset();
    for (int i = 0; i < 2; ++i) bench.cycle(false, false);
    for (uint32_t i = 1; i <= 10; ++i) bench.cycle(true, i == 4, false, edge);
    bench.cycle(false, false);
    report(name, bench, {1, 4, false});
}

// A new frame clears n, t_last and over at its first falling edge
void case_new_frame() {
    Bench bench;
    bench.reset();
    bench.frame(2, 9000, [](uint32_t) { return true; });
    report("saturated frame before a new frame", bench, {COUNT_FULL, COUNT_FULL, true});
    bench.frame(2, 1, [](uint32_t) { return false; });
    report("new frame clears n, t_last and over", bench, {0, 0, false});
}

// A decision in the first cycle of a new frame counts from 0 with index 1
void case_first_cycle() {
    Bench bench;
    bench.reset();
    bench.frame(2, 20, [](uint32_t i) { return i % 2 == 0; });
    bench.frame(2, 1, [](uint32_t) { return true; });
    report("decision in a new frame's first cycle", bench, {1, 1, false});
}

// The cycle index saturates at 32767
void case_index_saturation() {
    Bench bench;
    bench.reset();
    bench.frame(2, 40000, [](uint32_t i) { return i == 12 || i == 35000; });
    report("cycle index saturates at 32767", bench, {2, INDEX_FULL, false});
}

// rst_n clears every output with no clock edge
void case_asynchronous_reset() {
    Bench bench;
    bench.reset();
    bench.frame(2, 9000, [](uint32_t) { return true; });
    bench.reset_in_high_phase();
    Expected expected{0, 0, false};
    report("rst_n clears outputs without a clock edge", bench, expected);
    bench.release_reset_in_low_phase();
    bench.frame(1, 6, [](uint32_t i) { return i == 3; });
    report("count after reset release", bench, {1, 3, false});
}

// EN changing 250 ns after CLK rises is taken at the next rising edge
void case_en_in_high_phase() {
    Bench bench;
    bench.reset();
    bench.cycle(false, true, false, Edge::Late, 0);
    bench.cycle(false, true, false, Edge::Late, 1);
    for (uint32_t i = 1; i <= 10; ++i) bench.cycle(true, true, false, Edge::Late, i < 10 ? 1 : 0);
    bench.cycle(false, true, false, Edge::Late, 0);
    bench.cycle(false, true);
    report("EN changing in the high phase", bench, {10, 10, false});
}

// rst_n released while CLK is high, with EN and DEC high
void case_release_in_high_phase() {
    Bench bench;
    bench.reset();
    bench.frame(2, 30, [](uint32_t) { return true; });
    bench.reset_in_high_phase();
    bench.release_reset_in_high_phase(true);
    bench.cycle(false, true);
    report("rst_n released in the high phase", bench, {0, 0, false});
}

// Seeded random stimulus against the reference model
void case_random() {
    Bench bench;
    bench.reset();
    std::mt19937 generator(20240601u);
    std::uniform_int_distribution<uint32_t> frame_length(1, 12000);
    std::uniform_int_distribution<uint32_t> idle_length(0, 4);
    std::uniform_int_distribution<uint32_t> percent(0, 99);
    std::vector<bool> enables;
    std::vector<bool> decisions;
    std::vector<bool> power_downs;
    for (int frame = 0; frame < 40; ++frame) {
        uint32_t idle = idle_length(generator);
        uint32_t length = frame_length(generator);
        uint32_t dec_percent = percent(generator);
        uint32_t pd_percent = percent(generator) / 4;
        for (uint32_t i = 0; i < idle; ++i) enables.push_back(false);
        for (uint32_t i = 0; i < length; ++i) enables.push_back(true);
        for (uint32_t i = 0; i < idle + length; ++i) {
            decisions.push_back(percent(generator) < dec_percent);
            power_downs.push_back(percent(generator) < pd_percent);
        }
    }
    enables.push_back(false);
    decisions.push_back(true);
    power_downs.push_back(false);
    // EN set in the high phase before its edge in half of the frames' cycles
    for (size_t i = 0; i < enables.size(); ++i) {
        Edge edge = percent(generator) < 10 ? Edge::Same : Edge::Late;
        int next_en = (i + 1 < enables.size() && percent(generator) < 50) ? int(enables[i + 1]) : -1;
        bench.cycle(enables[i], decisions[i], power_downs[i], edge, next_en);
    }
    bool ok = bench.mismatches == 0;
    std::printf("case %-44s reference mismatches = %llu: %s\n", "random frames against the reference (seed fixed)",
                static_cast<unsigned long long>(bench.mismatches), ok ? "pass" : "FAIL");
    std::fflush(stdout);
    (ok ? passed : failed) += 1;
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    std::printf("ricora_counter Verilator test\n");
    std::fflush(stdout);
    for (uint32_t k = 1; k <= 4; ++k) case_period(k);
    case_closing_edge();
    case_power_down();
    case_late_decision(Edge::Late, "DEC 1 ns after CLK rises counted once");
    case_late_decision(Edge::Same, "DEC with the CLK edge counted once");
    case_new_frame();
    case_first_cycle();
    case_index_saturation();
    case_asynchronous_reset();
    case_release_in_high_phase();
    case_en_in_high_phase();
    case_random();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
