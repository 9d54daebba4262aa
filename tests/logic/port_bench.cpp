// Self-checking Verilator bench of rtl/twinport_port.sv against a reference model.
//
// Every change of the pins is followed by eval() and a comparison of all five
// outputs (go, we_q, row, col, d_q) with the model, and by a check that col is
// zero or one-hot. Data pins change only while clk is low, and rst_n and clr_n
// change in either phase but never together with a clock edge, as from the
// timer. Directed cases come first (reset, clr_n, ce, every address), then
// random cycles from a fixed seed. Each failing comparison is printed on its
// own line; the last line gives the counts, and the exit code is 1 when any
// comparison failed.
//
//     port_bench [--seed N] [--cycles N]

#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <random>
#include <string>

#include "Vtwinport_port.h"
#include "verilated.h"

namespace {

struct Pins {
    unsigned clk = 0, rst_n = 1, clr_n = 1, ce = 0, we = 0, addr = 0, d = 0;
};

struct Outs {
    unsigned go = 0, we_q = 0, row = 0, col = 0, d_q = 0;
};

// The port logic as its specification states it, written apart from the RTL.
class Model {
  public:
    // state is unknown until rst_n has been low once
    bool known = false;
    Outs q;

    void step(const Pins& before, const Pins& now) {
        const bool rise = !before.clk && now.clk;
        if (rise) {
            // go follows ce at each rising edge unless reset or the timer's clear holds it
            if (now.rst_n && now.clr_n) q.go = now.ce;
            // the access registers load on a rising edge with ce, and only rst_n clears them
            if (now.rst_n && now.ce) {
                q.we_q = now.we;
                q.row = (now.addr >> 2) & 0xF;
                q.col = 1u << (now.addr & 0x3);
                q.d_q = now.d & 0xF;
            }
        }
        if (!now.rst_n) {
            q = Outs{};
            known = true;
        }
        if (!now.clr_n) q.go = 0;  // clr_n clears go alone, at once
    }
};

std::string bits(unsigned value, int width) {
    std::string text;
    for (int bit = width - 1; bit >= 0; --bit) text += (value >> bit & 1) ? '1' : '0';
    return text;
}

class Bench {
  public:
    explicit Bench(VerilatedContext* context) : dut(new Vtwinport_port(context)) { apply("power-up"); }
    ~Bench() { dut->final(); }

    long checks = 0, failures = 0;
    int cycle = 0;
    std::string label = "power-up";
    Pins pins;

    // drive the pins, let the logic settle, and compare every output with the model
    void apply(const char* when) {
        dut->clk = pins.clk;
        dut->rst_n = pins.rst_n;
        dut->clr_n = pins.clr_n;
        dut->ce = pins.ce;
        dut->we = pins.we;
        dut->addr = pins.addr;
        dut->d = pins.d;
        dut->eval();
        model.step(previous, pins);
        previous = pins;
        if (model.known) compare(when);
    }

    void rise(const char* when = "rising edge") {
        pins.clk = 1;
        apply(when);
    }

    void fall(const char* when = "falling edge") {
        pins.clk = 0;
        apply(when);
    }

    // one whole clock cycle with the data pins given, set while clk is low
    void cycle_with(unsigned ce, unsigned we, unsigned addr, unsigned d) {
        fall();
        pins.ce = ce;
        pins.we = we;
        pins.addr = addr;
        pins.d = d;
        apply("inputs set");
        rise();
        ++cycle;
    }

  private:
    std::unique_ptr<Vtwinport_port> dut;
    Model model;
    Pins previous;

    void compare(const char* when) {
        const Outs got{dut->go, dut->we_q, dut->row, dut->col, dut->d_q};
        const Outs& want = model.q;
        std::string wrong;
        auto differ = [&](const char* name, unsigned have, unsigned should, int width) {
            if (have != should) wrong += std::string(wrong.empty() ? "" : "; ") + name + " " + bits(have, width) + " (model " + bits(should, width) + ")";
        };
        differ("go", got.go, want.go, 1);
        differ("we_q", got.we_q, want.we_q, 1);
        differ("row", got.row, want.row, 4);
        differ("col", got.col, want.col, 4);
        differ("d_q", got.d_q, want.d_q, 4);
        ++checks;
        if (!wrong.empty()) report(when, wrong);
        // a property apart from the model: col never has more than one bit set
        ++checks;
        if (got.col & (got.col - 1)) report(when, "col " + bits(got.col, 4) + " is not one-hot");
    }

    void report(const char* when, const std::string& wrong) {
        ++failures;
        std::printf("FAIL [%s] cycle %d, %s: %s | pins clk %u rst_n %u clr_n %u ce %u we %u addr %s d %s\n", label.c_str(), cycle,
                    when, wrong.c_str(), pins.clk, pins.rst_n, pins.clr_n, pins.ce, pins.we, bits(pins.addr, 6).c_str(),
                    bits(pins.d, 4).c_str());
    }
};

// the first access of a case, after a reset of its own, so that each case starts from a known state
void start(Bench& bench, const char* name) {
    bench.label = name;
    bench.cycle = 0;
    bench.fall();
    bench.pins = Pins{};
    bench.pins.rst_n = 0;
    bench.apply("reset asserted");
    bench.rise("rising edge in reset");
    bench.fall("falling edge in reset");
    bench.pins.rst_n = 1;
    bench.apply("reset released");
}

void directed(Bench& bench) {
    // reset while clk is low and while it is high clears every register at once, without a clock edge
    start(bench, "reset, clk low");
    bench.cycle_with(1, 1, 0x3F, 0xF);
    bench.fall();
    bench.pins.rst_n = 0;
    bench.apply("reset asserted");

    start(bench, "reset, clk high");
    bench.cycle_with(1, 1, 0x2E, 0xA);
    bench.pins.rst_n = 0;
    bench.apply("reset asserted");

    // reset held over clock edges with ce high and data on the pins keeps every register clear
    start(bench, "reset held over edges");
    bench.cycle_with(1, 1, 0x15, 0x5);
    bench.fall();
    bench.pins.rst_n = 0;
    bench.apply("reset asserted");
    for (int edge = 0; edge < 3; ++edge) bench.cycle_with(1, 1, 0x3F ^ edge, 0xF ^ edge);
    // released while clk is low; the next edge loads
    bench.fall();
    bench.pins.rst_n = 1;
    bench.apply("reset released");
    bench.cycle_with(1, 0, 0x27, 0x9);
    bench.cycle_with(0, 1, 0x18, 0x6);

    // clr_n in the high phase clears go alone; the access registers keep the access
    start(bench, "clr_n ends an access");
    bench.cycle_with(1, 1, 0x3F, 0xF);
    bench.pins.clr_n = 0;
    bench.apply("clr_n low");
    bench.pins.clr_n = 1;
    bench.apply("clr_n high");
    // go stays low until the next rising edge with ce
    bench.fall();
    bench.cycle_with(1, 0, 0x21, 0x3);
    bench.pins.clr_n = 0;
    bench.apply("clr_n low");
    bench.fall();
    bench.pins.clr_n = 1;
    bench.apply("clr_n high, clk low");

    // clr_n held low over a rising edge with ce: go stays low, the access registers load
    start(bench, "clr_n held over an edge");
    bench.cycle_with(1, 1, 0x0C, 0xC);
    bench.pins.clr_n = 0;
    bench.apply("clr_n low");
    bench.cycle_with(1, 0, 0x33, 0x5);
    bench.cycle_with(1, 1, 0x09, 0xA);
    bench.fall();
    bench.pins.clr_n = 1;
    bench.apply("clr_n high, clk low");
    bench.cycle_with(1, 1, 0x36, 0x6);

    // clr_n while ce is low, and together with reset, released in either order
    start(bench, "clr_n with reset");
    bench.cycle_with(1, 1, 0x2D, 0xB);
    bench.cycle_with(0, 0, 0x12, 0x4);
    bench.pins.clr_n = 0;
    bench.apply("clr_n low, ce low");
    bench.fall();
    bench.pins.rst_n = 0;
    bench.apply("reset asserted, clr_n low");
    bench.pins.clr_n = 1;
    bench.apply("clr_n released first");
    bench.pins.rst_n = 1;
    bench.apply("reset released");
    bench.cycle_with(1, 1, 0x1E, 0xD);
    bench.pins.rst_n = 0;
    bench.apply("reset asserted, clk high");
    bench.pins.clr_n = 0;
    bench.apply("clr_n low in reset");
    bench.pins.rst_n = 1;
    bench.apply("reset released first");
    bench.fall();
    bench.pins.clr_n = 1;
    bench.apply("clr_n released");
    bench.cycle_with(1, 0, 0x07, 0x2);

    // ce low holds the access registers whatever the other pins do, and go falls at the edge
    start(bench, "ce low holds");
    bench.cycle_with(1, 1, 0x2A, 0x5);
    for (int edge = 0; edge < 4; ++edge) bench.cycle_with(0, edge & 1, 0x15 ^ (edge * 9), 0xA ^ edge);
    bench.cycle_with(1, 0, 0x15, 0xA);

    // every address, both write enables and every data word, each loaded with ce
    start(bench, "every address");
    for (unsigned addr = 0; addr < 64; ++addr) bench.cycle_with(1, addr & 1, addr, (addr * 7) & 0xF);
    for (unsigned d = 0; d < 16; ++d) bench.cycle_with(1, d >> 3, (63 - d * 4) & 0x3F, d);
}

// random access cycles, with the timer's clr_n and an occasional reset in either clock phase
void random_cycles(Bench& bench, std::uint32_t seed, int cycles) {
    start(bench, "random");
    // the raw words of mt19937 are the same on every platform, unlike the library's distributions
    std::mt19937 generator(seed);
    auto draw = [&](unsigned range) { return static_cast<unsigned>(generator() % range); };
    for (int count = 0; count < cycles; ++count) {
        bench.fall();
        bench.pins.ce = draw(10) < 7;
        bench.pins.we = draw(2);
        bench.pins.addr = draw(64);
        bench.pins.d = draw(16);
        if (!bench.pins.rst_n && draw(2)) bench.pins.rst_n = 1;
        else if (bench.pins.rst_n && draw(50) == 0) bench.pins.rst_n = 0;
        if (!bench.pins.clr_n && draw(4)) bench.pins.clr_n = 1;
        else if (bench.pins.clr_n && draw(10) == 0) bench.pins.clr_n = 0;  // held over the next edge
        bench.apply("inputs set");
        bench.rise();
        ++bench.cycle;
        // the timer ends most accesses in the high phase, and sometimes releases clr_n before the fall
        if (bench.pins.clr_n && draw(2)) {
            bench.pins.clr_n = 0;
            bench.apply("clr_n low");
            if (draw(4) == 0) {
                bench.pins.clr_n = 1;
                bench.apply("clr_n high");
            }
        }
        if (bench.pins.rst_n && draw(100) == 0) {
            bench.pins.rst_n = 0;
            bench.apply("reset asserted, clk high");
        }
    }
}

}  // namespace

int main(int argc, char** argv) {
    std::uint32_t seed = 20261223;
    int cycles = 10000;
    for (int index = 1; index + 1 < argc; ++index) {
        if (!std::strcmp(argv[index], "--seed")) seed = static_cast<std::uint32_t>(std::strtoul(argv[++index], nullptr, 0));
        else if (!std::strcmp(argv[index], "--cycles")) cycles = std::atoi(argv[++index]);
    }
    auto context = std::make_unique<VerilatedContext>();
    // registers start at random values (built with --x-initial unique), so no check may rely on power-up
    context->randReset(2);
    context->randSeed(static_cast<int>(seed & 0x7FFFFFFF));
    context->commandArgs(argc, argv);
    long checks = 0, failures = 0;
    {
        Bench bench(context.get());
        directed(bench);
        const long directed_checks = bench.checks;
        random_cycles(bench, seed, cycles);
        checks = bench.checks;
        failures = bench.failures;
        std::printf("logic bench: %ld checks (%ld directed, %ld random over %d cycles, seed %u), %ld failures\n", checks,
                    directed_checks, checks - directed_checks, cycles, seed, failures);
    }
    return failures ? 1 : 0;
}
