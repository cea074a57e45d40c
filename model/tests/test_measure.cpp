// The characterisation's figures (tables, deltab, pulsediff, energy) on small logs and records
// written here, each worked by hand, with swapped edges or signs and garbled inputs.
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>

#include "measure.h"
#include "test.h"
#include "util.h"

using namespace chosel;

namespace {

void write_lines(const std::string& name, const std::vector<std::string>& lines) {
    std::ofstream out(t::tmp(name));
    for (const std::string& l : lines) out << l << '\n';
}

std::vector<std::string> read_lines(const std::string& name) {
    std::ifstream in(t::tmp(name));
    std::vector<std::string> out;
    std::string l;
    while (std::getline(in, l)) out.push_back(l);
    return out;
}

bool exists(const std::string& name) { return std::ifstream(t::tmp(name)).good(); }

std::string printf_str(const char* f, double x) { return fmt(f, x); }

// ---- tables: vref 0.696 + 0.0045 k V, DAC -184.5 + 5.9 k mV, as ngspice echoes them (%g), the
// DAC lines first and both in descending code order, among ngspice's own lines.
std::vector<std::string> tables_log() {
    std::vector<std::string> l = {"Circuit: * lane: vref and DAC tables at the corner", "Doing analysis at TEMP = 27.000000"};
    for (int k = 63; k >= 0; --k) l.push_back("DACTAB " + std::to_string(k) + " " + printf_str("%g", -184.5 + 5.9 * k));
    l.push_back("No. of Data Rows : 1");
    for (int k = 63; k >= 0; --k) l.push_back("VREFTAB " + std::to_string(k) + " " + printf_str("%g", 0.696 + 0.0045 * k));
    return l;
}

// Replaces the line that starts with `head` (e.g. "VREFTAB 5 ") by `with` ("" drops it).
std::vector<std::string> edit(std::vector<std::string> l, const std::string& head, const std::string& with) {
    for (size_t i = 0; i < l.size(); ++i)
        if (l[i].compare(0, head.size(), head) == 0) {
            if (with.empty()) l.erase(l.begin() + static_cast<long>(i));
            else l[i] = with;
            return l;
        }
    throw t::Failure("test setup: no line starts with '" + head + "'");
}

// ---- deltab: UI = 100 ps, T0 = 1000 ps. The measured delays (ps, against each clock's launch):
//   clk0: d(8k) = 10 + 12k, d(f) = 10 + 3f                 (no wrap)
//   clk1: d(8k) = wrap(195 + 4k), d(f) = wrap(195 + 2f)    (codes 8k >= 16 and f >= 3 wrap past 2 UI)
//   code 127 measured at d0 = m0, d1 = m1 (composed: 11 and 69)
const double kUi = 100, kT0 = 1000;
const char* kCodes = "0 8 16 24 32 40 48 56 64 72 80 88 96 104 112 120 1 2 3 4 5 6 7 127";

double w200(double d) { return delay_wrap(d, 200); }
double d0_of(int c) { return c == 127 ? -1 : (c % 8 == 0 ? 10 + 12 * (c / 8) : 10 + 3 * c); }
double d1_of(int c) { return c == 127 ? -1 : w200(c % 8 == 0 ? 195 + 4 * (c / 8) : 195 + 2 * c); }

// The log as the delays deck echoes it: window i measures its code's first clk0 edge after the
// even launch 6i + 4 and clk1's after the odd launch 6i + 3 or 6i + 5, times in s with ngspice's
// six digits. swap puts clk1's time in clk0's column and the other way round.
std::vector<std::string> delays_log(double m0, double m1, bool swap = false) {
    std::vector<std::string> l = {"Circuit: * lane: DQS delay table at the corner"};
    std::vector<std::string> codes = split_ws(kCodes);
    for (size_t i = 0; i < codes.size(); ++i) {
        int c = std::stoi(codes[i]);
        double d0 = c == 127 ? m0 : d0_of(c), d1 = c == 127 ? m1 : d1_of(c);
        double t0 = kT0 + (6.0 * i + 4) * kUi + d0;
        double t1 = kT0 + (6.0 * i + 3) * kUi + d1;
        if (t1 < kT0 + (6.0 * i + 4) * kUi) t1 += 2 * kUi;
        if (swap) std::swap(t0, t1);
        l.push_back("t_c0                =  " + printf_str("%.6e", t0 * 1e-12));
        l.push_back("DELTAB " + codes[i] + " " + printf_str("%.5E", t0 * 1e-12) + " " + printf_str("%.5E", t1 * 1e-12));
    }
    return l;
}

DeltabOptions deltab_options(const std::string& log) {
    DeltabOptions o;
    o.log = t::tmp(log);
    o.out = t::tmp("dt_delays.txt");
    o.report_log = t::tmp("dt_bench.log");
    o.ui = kUi;
    o.t0 = kT0;
    for (const std::string& w : split_ws(kCodes)) o.codes.push_back(std::stoi(w));
    return o;
}

std::string deltab_args(const std::string& log, const std::string& codes = kCodes, double t0 = kT0) {
    return "deltab --log " + t::tmp(log) + " --ui-ps 100 --t0-ps " + fmt("%g", t0) + " --codes '" + codes +
           "' --out " + t::tmp("dt_delays.txt") + " --report-log " + t::tmp("dt_bench.log");
}

// ---- pulsediff: a 5 ps grid of four points, wrdata's format.
void write_record(const std::string& name, const std::vector<double>& t_s, const std::vector<double>& v,
                  const std::string& vec = "v(xlane.din)") {
    std::vector<std::string> l = {" time              " + vec + "     "};
    for (size_t i = 0; i < t_s.size(); ++i) l.push_back(printf_str(" %.10e", t_s[i]) + printf_str("  %.10e ", v[i]));
    write_lines(name, l);
}
const std::vector<double> kGrid = {0, 5e-12, 10e-12, 15e-12};
const std::vector<double> kZero = {0.50, 0.60, 0.50, 0.60};    // the comparators' kickback; mean 0.55
const std::vector<double> kPulse = {0.50, 0.60, 0.90, 0.70};   // the same, and the pulse on the last two

}  // namespace

// ============================================================================================
// tables

// vref code 0: 0.696; code 63: 0.696 + 0.2835 = 0.9795. DAC code 0: -184.5; code 32: -184.5 +
// 188.8 = 4.3; code 63: -184.5 + 371.7 = 187.2. Both tables in code order, values as echoed.
TEST(tables_known_answer) {
    write_lines("tb_tables.log", tables_log());
    run_tables(t::tmp("tb_tables.log"), t::tmp("tb_vref.txt"), t::tmp("tb_dac.txt"));
    std::vector<std::string> v = read_lines("tb_vref.txt"), d = read_lines("tb_dac.txt");
    CHECK_EQ(v.size(), size_t{65});
    CHECK_EQ(d.size(), size_t{65});
    CHECK_EQ(v[0], std::string("code v"));
    CHECK_EQ(v[1], std::string("0 0.696"));
    CHECK_EQ(v[64], std::string("63 0.9795"));
    CHECK_EQ(d[0], std::string("code mv"));
    CHECK_EQ(d[1], std::string("0 -184.5"));
    CHECK_EQ(d[33], std::string("32 4.3"));
    CHECK_EQ(d[64], std::string("63 187.2"));
}

// The two tags go to their own tables, and a DAC value keeps its sign: the DAC's negative codes
// never land in vref.txt, and with the tags swapped in the log the tables swap.
TEST(tables_tags_and_signs_not_mixed) {
    write_lines("tb_tables.log", tables_log());
    CodeTables t = read_tables_log(t::tmp("tb_tables.log"));
    CHECK_EQ(t.vref[0], std::string("0.696"));
    CHECK_EQ(t.dac[0], std::string("-184.5"));
    CHECK_EQ(t.dac[31], std::string("-1.6"));   // -184.5 + 182.9
    std::vector<std::string> sw = tables_log();
    for (std::string& l : sw) {
        if (l.compare(0, 7, "VREFTAB") == 0) l = "DACTAB" + l.substr(7);
        else if (l.compare(0, 6, "DACTAB") == 0) l = "VREFTAB" + l.substr(6);
    }
    write_lines("tb_tables_sw.log", sw);
    CodeTables s = read_tables_log(t::tmp("tb_tables_sw.log"));
    CHECK_EQ(s.vref[0], std::string("-184.5"));
    CHECK_EQ(s.dac[63], std::string("0.9795"));
}

TEST(tables_garbled_refused_naming_the_code) {
    struct G { const char* head; std::string with; const char* piece; };
    std::vector<G> cases = {
        {"DACTAB 17 ", "", "DACTAB code 17 is missing"},
        {"VREFTAB 5 ", "VREFTAB 5 -999", "VREFTAB code 5 has no result (left at the sentinel -999)"},
        {"VREFTAB 5 ", "VREFTAB 5 -9.99e+02", "VREFTAB code 5 has no result"},
        {"DACTAB 9 ", "DACTAB 9 abc", "DACTAB code 9: 'abc' is not a number"},
        {"DACTAB 9 ", "DACTAB 9 nan", "DACTAB code 9: 'nan' is not finite"},
        {"DACTAB 9 ", "DACTAB 9", "DACTAB code 9: 'DACTAB 9' is not"},
        {"DACTAB 9 ", "DACTAB 9 1.5 2.5", "DACTAB code 9: 'DACTAB 9 1.5 2.5' is not"},
        {"VREFTAB 4 ", "VREFTAB 3 0.7095", "VREFTAB code 3 appears twice"},
        {"VREFTAB 4 ", "VREFTAB 64 0.984", "VREFTAB code 64 is outside 0..63"},
        {"VREFTAB 4 ", "VREFTAB 4.0 0.714", "VREFTAB line without a code"},
    };
    for (const G& g : cases) {
        write_lines("tb_bad.log", edit(tables_log(), g.head, g.with));
        CHECK_THROWS(read_tables_log(t::tmp("tb_bad.log")), g.piece);
    }
    // every problem named at once
    write_lines("tb_bad.log", edit(edit(tables_log(), "DACTAB 17 ", ""), "VREFTAB 2 ", "VREFTAB 2 -999"));
    CHECK_THROWS(read_tables_log(t::tmp("tb_bad.log")), "VREFTAB code 2 has no result");
    CHECK_THROWS(read_tables_log(t::tmp("tb_bad.log")), "DACTAB code 17 is missing");
    // the command: exit 1, the code named, no table written
    std::remove(t::tmp("tb_vref.txt").c_str());
    std::string out, err;
    int st = t::run_chosel("tables --log " + t::tmp("tb_bad.log") + " --vref " + t::tmp("tb_vref.txt") + " --dac " +
                               t::tmp("tb_dac2.txt"), &out, &err);
    CHECK_EQ(st, 1);
    CHECK(err.find("DACTAB code 17 is missing") != std::string::npos);
    CHECK(!exists("tb_vref.txt"));
    CHECK_EQ(t::run_chosel("tables --log " + t::tmp("no_such.log") + " --vref x --dac y", &out, &err), 1);
}

// ============================================================================================
// deltab

// near() takes a tie at +UI to -UI, as the benches' awk did; wrap() never returns 2 UI.
TEST(deltab_wrap_and_near) {
    CHECK_EQ(delay_near(100, 100), -100.0);
    CHECK_EQ(delay_near(-100, 100), -100.0);
    CHECK_EQ(delay_near(99.5, 100), 99.5);
    CHECK_EQ(delay_near(250, 100), 50.0);
    CHECK_EQ(delay_near(-250, 100), -50.0);
    CHECK_EQ(delay_wrap(-194, 200), 6.0);
    CHECK_EQ(delay_wrap(401, 200), 1.0);
    CHECK_EQ(delay_wrap(-1e-15, 200), 0.0);   // 200 - 1e-15 rounds to 200; taken as 0
}

// By hand (UI 100, T0 1000; d(8k + f) = wrap(d(8k) + near(d(f) - d(0)))):
//   code 0:   d0 10;                    d1 195
//   code 3:   d0 10 + (19 - 10) = 19;   d1 wrap(195 + near(1 - 195)) = wrap(195 + 6) = 1
//   code 17:  d0 34 + 3 = 37;           d1 wrap(203) + near(197 - 195) = 3 + 2 = 5
//   code 63:  d0 94 + 21 = 115;         d1 wrap(223) + near(9 - 195) = 23 + 14 = 37
//   code 127: d0 190 + 21 = 211 -> 11;  d1 55 + 14 = 69
// Code 127 measured at d0 14, d1 65: e0 = near(190 + 31 - 10 - 14) = near(197) = -3,
// e1 = near(55 + 9 - 195 - 65) = near(-196) = 4.
TEST(deltab_known_answer) {
    write_lines("dt.log", delays_log(14, 65));
    write_lines("dt_bench.log", {"rate 1.2 Gb/s"});
    DeltabOptions o = deltab_options("dt.log");
    DelayTable t = compose_delays(read_delays_log(o.log, o.codes), o.ui, o.t0);
    CHECK_NEAR(t.e0, -3, 1e-6);
    CHECK_NEAR(t.e1, 4, 1e-6);
    std::string out, err;
    CHECK_EQ(t::run_chosel(deltab_args("dt.log"), &out, &err), 0);
    CHECK_EQ(out, std::string(""));
    std::vector<std::string> d = read_lines("dt_delays.txt");
    CHECK_EQ(d.size(), size_t{129});
    CHECK_EQ(d[0], std::string("code d0_ps d1_ps"));
    CHECK_EQ(d[1], std::string("0 10.000 195.000"));
    CHECK_EQ(d[4], std::string("3 19.000 1.000"));
    CHECK_EQ(d[18], std::string("17 37.000 5.000"));
    CHECK_EQ(d[64], std::string("63 115.000 37.000"));
    CHECK_EQ(d[128], std::string("127 11.000 69.000"));
    std::vector<std::string> b = read_lines("dt_bench.log");
    CHECK_EQ(b.size(), size_t{2});
    CHECK_EQ(b[0], std::string("rate 1.2 Gb/s"));
    CHECK_EQ(b[1], std::string("delay table: code 127 measured against coarse 15 + fine 7: -3.0 ps (clk0), 4.0 ps (clk1)"));
    // without --report-log the check's line goes to stdout
    CHECK_EQ(t::run_chosel("deltab --log " + t::tmp("dt.log") + " --ui-ps 100 --t0-ps 1000 --codes '" + kCodes +
                               "' --out " + t::tmp("dt_delays.txt"), &out, &err), 0);
    CHECK_EQ(out, std::string("delay table: code 127 measured against coarse 15 + fine 7: -3.0 ps (clk0), 4.0 ps (clk1)\n"));
}

// clk0 and clk1 swapped in the log: d0' = wrap(d1 + UI), d1' = wrap(d0 - UI); code 0 becomes
// 95 and 110, code 63 137 and 15, and the checks trade places. A falling launch taken as rising
// (T0 one UI later): every delay one UI off, code 0 at 110 and 95.
TEST(deltab_swapped_clocks_and_launches_differ) {
    write_lines("dt_sw.log", delays_log(14, 65, true));
    std::string out, err;
    CHECK_EQ(t::run_chosel(deltab_args("dt_sw.log"), &out, &err), 0);
    std::vector<std::string> d = read_lines("dt_delays.txt");
    CHECK_EQ(d[1], std::string("0 95.000 110.000"));
    CHECK_EQ(d[64], std::string("63 137.000 15.000"));
    CHECK_EQ(read_lines("dt_bench.log").back(),
             std::string("delay table: code 127 measured against coarse 15 + fine 7: 4.0 ps (clk0), -3.0 ps (clk1)"));
    write_lines("dt.log", delays_log(14, 65));
    CHECK_EQ(t::run_chosel(deltab_args("dt.log", kCodes, kT0 + kUi), &out, &err), 0);
    d = read_lines("dt_delays.txt");
    CHECK_EQ(d[1], std::string("0 110.000 95.000"));
    CHECK_EQ(d[64], std::string("63 15.000 137.000"));
}

// Code 127 measured 21 ps off its sum (either way, either clock) is refused, its line still
// appended and no table written; 19 ps passes. clk0: e0 = near(211 - m0) (m0 = 190: 21, 192: 19, 36: -25);
// clk1: e1 = near(-131 - m1) (m1 = 90: -21, 88: -19).
TEST(deltab_code127_not_adding_up_refused) {
    struct C { double m0, m1; bool ok; const char* line; };
    std::vector<C> cases = {
        {190, 65, false, "21.0 ps (clk0), 4.0 ps (clk1)"},
        {14, 90, false, "-3.0 ps (clk0), -21.0 ps (clk1)"},
        {11 + 25, 65, false, "-25.0 ps (clk0), 4.0 ps (clk1)"},
        {192, 88, true, "19.0 ps (clk0), -19.0 ps (clk1)"},
    };
    for (const C& c : cases) {
        write_lines("dt.log", delays_log(c.m0, c.m1));
        write_lines("dt_bench.log", {});
        std::remove(t::tmp("dt_delays.txt").c_str());
        std::string out, err;
        int st = t::run_chosel(deltab_args("dt.log"), &out, &err);
        CHECK_EQ(st, c.ok ? 0 : 1);
        CHECK_EQ(exists("dt_delays.txt"), c.ok);
        if (!c.ok) CHECK(err.find("do not add within 20 ps") != std::string::npos);
        CHECK_EQ(read_lines("dt_bench.log").back(),
                 std::string("delay table: code 127 measured against coarse 15 + fine 7: ") + c.line);
    }
}

TEST(deltab_garbled_refused_naming_the_code) {
    DeltabOptions o = deltab_options("dt_bad.log");
    struct G { const char* head; std::string with; const char* piece; };
    std::vector<G> cases = {
        {"DELTAB 5 ", "", "code 5 is missing"},
        {"DELTAB 64 ", "DELTAB 64 1.94100E-09 -1", "code 64: no clk1 edge found (left at the sentinel -1)"},
        {"DELTAB 64 ", "DELTAB 64 -1 -1", "code 64: no clk0 edge found"},
        {"DELTAB 16 ", "DELTAB 16 2.3x-08 2.4E-08", "code 16: clk0's edge '2.3x-08' is not a number"},
        {"DELTAB 16 ", "DELTAB 16 2.3E-08 inf", "code 16: clk1's edge 'inf' is not finite"},
        {"DELTAB 16 ", "DELTAB 16 0 2.4E-08", "code 16: clk0's edge at 0 s is not after 0"},
        {"DELTAB 16 ", "DELTAB 16 2.3E-08", "code 16: 'DELTAB 16 2.3E-08' is not 'DELTAB code t_c0 t_c1'"},
        {"DELTAB 16 ", "DELTAB 8 2.3E-08 2.4E-08", "code 8 appears twice"},
        {"DELTAB 16 ", "DELTAB 9 2.3E-08 2.4E-08", "code 9 was not among the measured codes"},
    };
    for (const G& g : cases) {
        write_lines("dt_bad.log", edit(delays_log(14, 65), g.head, g.with));
        CHECK_THROWS(read_delays_log(o.log, o.codes), g.piece);
    }
    // a code that the composition needs, left out of the list and the log
    write_lines("dt_bad.log", edit(delays_log(14, 65), "DELTAB 127 ", ""));
    std::vector<int> no127(o.codes.begin(), o.codes.end() - 1);
    CHECK_THROWS(compose_delays(read_delays_log(o.log, no127), kUi, kT0), "needs the measured code 127");
    // the command: exit 1, the code named, no table written; a bad --codes list
    write_lines("dt_bad.log", edit(delays_log(14, 65), "DELTAB 64 ", "DELTAB 64 1.94100E-09 -1"));
    std::remove(t::tmp("dt_delays.txt").c_str());
    std::string out, err;
    CHECK_EQ(t::run_chosel(deltab_args("dt_bad.log"), &out, &err), 1);
    CHECK(err.find("code 64: no clk1 edge found") != std::string::npos);
    CHECK(!exists("dt_delays.txt"));
    CHECK_EQ(t::run_chosel(deltab_args("dt.log", "0 8 8"), &out, &err), 1);
    CHECK(err.find("code 8 is listed twice") != std::string::npos);
    CHECK_EQ(t::run_chosel(deltab_args("dt.log", "0 128"), &out, &err), 1);
    CHECK(err.find("'128' is not a delay code 0..127") != std::string::npos);
    CHECK_EQ(t::run_chosel(deltab_args("dt.log", "0 8x"), &out, &err), 1);
    CHECK(err.find("'8x' is not a delay code") != std::string::npos);
}

// ============================================================================================
// pulsediff

// By hand: mean of the all-0 run (0.5 + 0.6 + 0.5 + 0.6) / 4 = 0.55; the pulse run less it,
// point by point, plus 0.55: 0.55, 0.55, 0.95, 0.65. Runs swapped: mean 2.7 / 4 = 0.675 and
// 0.675, 0.675, 0.275, 0.575, the pulse negative.
TEST(pulsediff_known_answer_and_swapped) {
    write_record("pd1.txt", kGrid, kPulse);
    write_record("pd0.txt", kGrid, kZero);
    std::string out, err;
    CHECK_EQ(t::run_chosel("pulsediff --pulse " + t::tmp("pd1.txt") + " --zero " + t::tmp("pd0.txt") + " --out " +
                               t::tmp("pd.txt"), &out, &err), 0);
    std::vector<std::string> p = read_lines("pd.txt");
    CHECK_EQ(p.size(), size_t{5});
    CHECK_EQ(p[0], std::string(" time              v(xlane.din)     "));
    CHECK_EQ(p[1], std::string("0.000000000e+00 5.500000000e-01"));
    CHECK_EQ(p[2], std::string("5.000000000e-12 5.500000000e-01"));
    CHECK_EQ(p[3], std::string("1.000000000e-11 9.500000000e-01"));
    CHECK_EQ(p[4], std::string("1.500000000e-11 6.500000000e-01"));
    std::vector<double> s = pulse_difference(read_record(t::tmp("pd0.txt")), read_record(t::tmp("pd1.txt")));
    CHECK_NEAR(s[0], 0.675, 1e-12);
    CHECK_NEAR(s[2], 0.275, 1e-12);
    CHECK_NEAR(s[3], 0.575, 1e-12);
    CHECK_NEAR(s[2] - s[0], -0.4, 1e-12);
}

// Within 1e-15 s the two grids are one; beyond, other lengths, other vectors, a non-number or a
// time going backwards are refused.
TEST(pulsediff_garbled_refused) {
    write_record("pd1.txt", kGrid, kPulse);
    std::vector<double> g = kGrid;
    g[2] += 0.5e-15;
    write_record("pd0.txt", g, kZero);
    CHECK_NEAR(pulse_difference(read_record(t::tmp("pd1.txt")), read_record(t::tmp("pd0.txt")))[2], 0.95, 1e-12);
    g[2] = kGrid[2] + 2e-15;
    write_record("pd0.txt", g, kZero);
    CHECK_THROWS(pulse_difference(read_record(t::tmp("pd1.txt")), read_record(t::tmp("pd0.txt"))),
                 "the two runs have other time grids: row 3");
    write_record("pd0.txt", {0, 5e-12, 10e-12}, {0.5, 0.6, 0.5});
    CHECK_THROWS(pulse_difference(read_record(t::tmp("pd1.txt")), read_record(t::tmp("pd0.txt"))), "other lengths");
    write_record("pd0.txt", kGrid, kZero, "v(xlane.dq_c)");
    CHECK_THROWS(pulse_difference(read_record(t::tmp("pd1.txt")), read_record(t::tmp("pd0.txt"))), "not the same vector");
    write_lines("pd0.txt", {" time v(xlane.din)", " 0 0.5", " 5e-12 0.6x", " 1e-11 0.5"});
    CHECK_THROWS(read_record(t::tmp("pd0.txt")), "line 3: '0.6x' is not a number");
    write_lines("pd0.txt", {" time v(xlane.din)", " 0 0.5", " 5e-12 nan", " 1e-11 0.5"});
    CHECK_THROWS(read_record(t::tmp("pd0.txt")), "line 3: 'nan' is not finite");
    write_lines("pd0.txt", {" time v(xlane.din)", " 0 0.5", " 5e-12 0.6 0.7", " 1e-11 0.5"});
    CHECK_THROWS(read_record(t::tmp("pd0.txt")), "line 3: 3 fields for 2 columns");
    write_lines("pd0.txt", {" time v(xlane.din)", " 0 0.5", " 1e-11 0.6", " 5e-12 0.5"});
    CHECK_THROWS(read_record(t::tmp("pd0.txt")), "line 4: time goes backwards");
    write_lines("pd0.txt", {" v(xlane.din) time", " 0 0.5", " 5e-12 0.6"});
    CHECK_THROWS(read_record(t::tmp("pd0.txt")), "is not 'time' and one vector");
    // the command: exit 1, nothing written
    write_record("pd0.txt", g, kZero);
    std::remove(t::tmp("pd.txt").c_str());
    std::string out, err;
    CHECK_EQ(t::run_chosel("pulsediff --pulse " + t::tmp("pd1.txt") + " --zero " + t::tmp("pd0.txt") + " --out " +
                               t::tmp("pd.txt"), &out, &err), 1);
    CHECK(err.find("other time grids") != std::string::npos);
    CHECK(!exists("pd.txt"));
}

// ============================================================================================
// energy

// By hand: window a -(-1e-9 * 1.8 + -2e-12 * 1.2) = 1.8024e-9 J over 100 bits, window b
// 0.9012e-9 J over 50: 2.7036e-9 J / 150 bits = 18.024 pJ. vdd and vddq swapped:
// (1.2036e-9 + 0.6018e-9) / 150 = 12.036 pJ.
TEST(energy_known_answer_and_swapped_supplies) {
    write_lines("en_a.log", {"Circuit: * lane: window a", "e_vdd               =  -1.00000e-09 from=  1.00000e-08 to=  1.00000e-07",
                             "ENERGY -1e-09 -2e-12 100", "Total analysis time (seconds) = 1"});
    write_lines("en_b.log", {"ENERGY -5E-10 -1E-12 50"});
    std::string out, err;
    std::string logs = t::tmp("en_a.log") + "," + t::tmp("en_b.log");
    CHECK_EQ(t::run_chosel("energy --log " + logs + " --vdd 1.8 --vddq 1.2", &out, &err), 0);
    CHECK_EQ(out, std::string("energy_pj = 18.0240\n"));
    CHECK_EQ(t::run_chosel("energy --log " + logs + " --vdd 1.2 --vddq 1.8", &out, &err), 0);
    CHECK_EQ(out, std::string("energy_pj = 12.0360\n"));
    CHECK_NEAR(energy_per_bit_pj({read_energy_log(t::tmp("en_a.log"))}, 1.8, 1.2), 18.024, 1e-9);
}

// A positive or zero integral (the measure's sentinel is +1) is refused, as are a missing,
// repeated or garbled line.
TEST(energy_positive_and_garbled_refused) {
    struct G { std::vector<std::string> lines; const char* piece; };
    std::vector<G> cases = {
        {{"ENERGY 1 -2e-12 100"}, "e_vdd = 1 is not negative: the energy measure found nothing"},
        {{"ENERGY -1e-09 2e-12 100"}, "e_vddq = 2e-12 is not negative"},
        {{"ENERGY -1e-09 0 100"}, "e_vddq = 0 is not negative"},
        {{"no measure here"}, "no ENERGY line"},
        {{"ENERGY -1e-09 -2e-12 100", "ENERGY -1e-09 -2e-12 100"}, "line 2: a second ENERGY line"},
        {{"ENERGY -1e-09 -2e-1x 100"}, "e_vddq '-2e-1x' is not a number"},
        {{"ENERGY -1e-09 -2e-12 0"}, "the number of bits '0' is not a positive integer"},
        {{"ENERGY -1e-09 -2e-12 12.5"}, "the number of bits '12.5'"},
        {{"ENERGY -1e-09 -2e-12"}, "is not 'ENERGY e_vdd e_vddq bits'"},
    };
    for (const G& g : cases) {
        write_lines("en_bad.log", g.lines);
        CHECK_THROWS(read_energy_log(t::tmp("en_bad.log")), g.piece);
    }
    write_lines("en_bad.log", {"ENERGY 1 1 164"});
    write_lines("en_b.log", {"ENERGY -5E-10 -1E-12 50"});
    std::string out, err;
    CHECK_EQ(t::run_chosel("energy --log " + t::tmp("en_b.log") + "," + t::tmp("en_bad.log") + " --vdd 1.8 --vddq 1.2", &out, &err), 1);
    CHECK_EQ(out, std::string(""));
    CHECK(err.find("not negative") != std::string::npos);
    CHECK_EQ(t::run_chosel("energy --log " + t::tmp("en_b.log") + " --vdd 0 --vddq 1.2", &out, &err), 1);
    CHECK_EQ(t::run_chosel("energy --log " + t::tmp("en_b.log") + ", --vdd 1.8 --vddq 1.2", &out, &err), 1);
}
