#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <string>

#include "Vmodulator_model.h"
#include "verilated.h"

namespace {

struct Options {
    long clocks = 0;
    double dc = 0.0;
    double amplitude = 0.0;
    double cycles_per_clock = 0.0;
    long step_clock = -1;
    double step_dc = 0.0;
    int first_bit = -1;
    std::string bits_path;
    std::string trace_path;
};

[[noreturn]] void fail(const std::string& message) {
    std::fprintf(stderr, "modulator_model: %s\n", message.c_str());
    std::exit(2);
}

double number(const char* text, const char* name) {
    char* end = nullptr;
    double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(value))
        fail(std::string("not a number for ") + name + ": " + text);
    return value;
}

Options parse(int argc, char** argv) {
    Options options;
    for (int i = 1; i < argc; i++) {
        std::string flag = argv[i];
        if (flag.rfind("+verilator", 0) == 0)
            continue;
        if (i + 1 >= argc)
            fail("no value after " + flag);
        const char* value = argv[++i];
        if (flag == "--clocks")
            options.clocks = static_cast<long>(number(value, "--clocks"));
        else if (flag == "--dc")
            options.dc = number(value, "--dc");
        else if (flag == "--amplitude")
            options.amplitude = number(value, "--amplitude");
        else if (flag == "--cycles-per-clock")
            options.cycles_per_clock = number(value, "--cycles-per-clock");
        else if (flag == "--step-clock")
            options.step_clock = static_cast<long>(number(value, "--step-clock"));
        else if (flag == "--step-dc")
            options.step_dc = number(value, "--step-dc");
        else if (flag == "--first-bit") {
            const std::string bit = value;
            if (bit != "0" && bit != "1")
                fail("--first-bit must be 0 or 1, not " + bit);
            options.first_bit = bit == "1" ? 1 : 0;
        }
        else if (flag == "--bits")
            options.bits_path = value;
        else if (flag == "--trace")
            options.trace_path = value;
        else
            fail("unknown option " + flag);
    }
    if (options.clocks < 1)
        fail("--clocks must be 1 or more");
    if (options.bits_path.empty())
        fail("--bits names no file");
    return options;
}

}  // namespace

int main(int argc, char** argv) {
    Options options = parse(argc, argv);
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto model = std::make_unique<Vmodulator_model>(context.get());

    FILE* bits = std::fopen(options.bits_path.c_str(), "w");
    if (!bits)
        fail("cannot write " + options.bits_path);
    FILE* trace = nullptr;
    if (!options.trace_path.empty()) {
        trace = std::fopen(options.trace_path.c_str(), "wb");
        if (!trace)
            fail("cannot write " + options.trace_path);
    }

    // u, v and the states of clock n are read before the edge that ends its p2
    // the trace holds x1, x2 and noise of every clock as native doubles
    model->clk = 0;
    for (long n = 0; n < options.clocks; n++) {
        const bool stepped = options.step_clock >= 0 && n >= options.step_clock;
        model->u = (stepped ? options.step_dc : options.dc)
                   + options.amplitude * std::sin(2.0 * M_PI * options.cycles_per_clock * n);
        model->forced = n == 0 && options.first_bit >= 0;
        model->forced_v = options.first_bit == 1;
        model->clk = 0;
        model->eval();
        if (!std::isfinite(model->x1) || !std::isfinite(model->x2) || !std::isfinite(model->noise))
            fail("state is not a finite number at clock " + std::to_string(n));
        std::fputc(model->v ? '1' : '0', bits);
        if (trace) {
            const double row[3] = {model->x1, model->x2, model->noise};
            if (std::fwrite(row, sizeof row[0], 3, trace) != 3)
                fail("could not write " + options.trace_path);
        }
        model->clk = 1;
        model->eval();
    }
    std::fputc('\n', bits);

    model->final();
    if (std::fclose(bits) != 0 || (trace && std::fclose(trace) != 0))
        fail("could not finish writing the output");
    return 0;
}
