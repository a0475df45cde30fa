// pll_ctrl's trim search against a table of free-running ring frequencies
#include "Vpll_ctrl.h"
#include "verilated.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

const double reference_hz = 37.5e6;
const int status_address = 8;
const int ratio_address = 1;
const int trim_search_state = 3;
const long maximum_cycles = 20000;

[[noreturn]] void fail(const std::string& message) {
    std::fprintf(stderr, "trim_search: %s\n", message.c_str());
    std::exit(1);
}

std::map<int, double> read_table(const char* path) {
    std::ifstream file(path);
    if (!file) {
        fail(std::string("no table ") + path);
    }
    std::map<int, double> table;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream fields(line);
        std::string code_text;
        std::string frequency_text;
        std::string rest;
        if (!(fields >> code_text) || code_text[0] == '#') {
            continue;
        }
        if (!(fields >> frequency_text) || (fields >> rest)) {
            fail("table line " + std::to_string(number) + " is not a code and a frequency: '" + line + "'");
        }
        char* end = nullptr;
        long code = std::strtol(code_text.c_str(), &end, 10);
        if (*end != '\0' || code < 0 || code > 31) {
            fail("table line " + std::to_string(number) + " has code '" + code_text + "'");
        }
        double frequency = std::strtod(frequency_text.c_str(), &end);
        if (*end != '\0' || !std::isfinite(frequency) || frequency <= 0) {
            fail("table line " + std::to_string(number) + " has frequency '" + frequency_text + "'");
        }
        if (table.count(code)) {
            fail("table gives code " + std::to_string(code) + " twice");
        }
        table[code] = frequency;
    }
    return table;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        fail("usage: trim_search TABLE RATIO");
    }
    std::map<int, double> table = read_table(argv[1]);
    std::string ratio_text = argv[2];
    if (ratio_text != "0" && ratio_text != "1" && ratio_text != "2") {
        fail("ratio code '" + ratio_text + "' is not 0, 1 or 2");
    }
    int ratio = ratio_text[0] - '0';
    int divide = 6 + ratio;
    double target_ring_hz = 2.0 * divide * reference_hz;

    VerilatedContext context;
    Vpll_ctrl dut(&context);

    // times in seconds; fb is the ring through cml_div2 and the counter
    double reference_half = 0.5 / reference_hz;
    double next_reference = reference_half;
    double next_fb = 0.0;
    double time = 0.0;
    long cycles = 0;
    int state = 0;
    bool searching = false;
    std::vector<int> visited;

    dut.clk = 0;
    dut.rst_n = 0;
    dut.fb = 0;
    dut.ok = 1;
    dut.wide = 0;
    dut.reg_write = 0;
    dut.reg_addr = status_address;
    dut.reg_wdata = 0;
    dut.eval();

    while (true) {
        int code = dut.trim;
        double ring_hz = target_ring_hz;
        if (dut.vco_en || dut.cal_error) {
            searching = false;
        }
        if (searching) {
            if (visited.empty() || visited.back() != code) {
                visited.push_back(code);
            }
            auto entry = table.find(code);
            if (entry == table.end()) {
                std::printf("visited =");
                for (int value : visited) std::printf(" %d", value);
                std::printf("\nneed = %d\n", code);
                return 0;
            }
            ring_hz = entry->second;
        }
        double fb_half = divide / ring_hz;

        if (next_fb < next_reference) {
            time = next_fb;
            dut.fb = !dut.fb;
            next_fb = time + fb_half;
            dut.eval();
            continue;
        }
        time = next_reference;
        next_reference = time + reference_half;
        dut.clk = !dut.clk;
        if (dut.clk) {
            dut.eval();
            continue;
        }

        // inputs change on the falling reference edge
        ++cycles;
        if (cycles == 4) {
            dut.rst_n = 1;
        }
        if (cycles == 6) {
            dut.reg_write = 1;
            dut.reg_addr = ratio_address;
            dut.reg_wdata = ratio;
        } else {
            dut.reg_write = 0;
            dut.reg_addr = status_address;
        }
        dut.eval();
        // the status register lags the state by a cycle, while vco_en and cal_error rise with the
        // search's end at once
        bool ended = dut.vco_en || dut.cal_error;
        if (cycles > 8) {
            state = dut.reg_rdata >> 4;
            searching = state == trim_search_state && !ended;
        }
        if (!visited.empty() && !searching) {
            break;
        }
        if (cycles > maximum_cycles) {
            fail("the trim search did not end within " + std::to_string(maximum_cycles) + " reference cycles");
        }
    }

    std::printf("visited =");
    for (int value : visited) std::printf(" %d", value);
    std::printf("\ncode = %d\n", static_cast<int>(dut.trim));
    std::printf("off_target = %d\n", static_cast<int>(dut.cal_error));
    std::printf("cycles = %ld\n", cycles);
    dut.final();
    return 0;
}
