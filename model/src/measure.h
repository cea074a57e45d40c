// measure: the characterisation's figures from the ngspice logs and records of benches/chars.sh
// and benches/lane.sh (subcommands tables, deltab, pulsediff and energy). Each reads what the
// decks echo or write, refuses what is missing, repeated, left at its sentinel or not a finite
// number (an Error naming the code, line or file, R12), and writes its file in the number
// formats that the benches' files have always had.
//
//   tables     VREFTAB k v and DACTAB k mv lines -> vref.txt ("code v") and dac.txt ("code mv"),
//              codes 0..63, each value as ngspice printed it; the sentinel is -999
//   deltab     DELTAB c t_c0 t_c1 lines (s; the sentinel is -1) of the measured codes ->
//                d0(c) = wrap(t_c0 - T0, 2 UI)          clk0 against the rising launches T0 + 2k UI
//                d1(c) = wrap(t_c1 - (T0 + UI), 2 UI)   clk1 against the falling T0 + (2k+1) UI
//                d(8k + f) = wrap(d(8k) + near(d(f) - d(0)), 2 UI)   for all 128 codes
//              and the check of the measured code 127 against coarse 15 + fine 7,
//                e = near(d(120) + d(7) - d(0) - d(127)),  |e| <= 20 ps for each clock
//   pulsediff  pulse(t) = p1(t) - p0(t) + mean(p0), point by point on the runs' common grid
//   energy     E/bit = sum over logs of -(e_vdd vdd + e_vddq vddq) / sum of bits  (pJ)
#pragma once
#include <array>
#include <map>
#include <string>
#include <vector>

namespace chosel {

// wrap: d reduced into [0, m): d - m trunc(d / m), plus m if negative (the benches' awk), and a result
// that rounding leaves at m taken as 0's side (d - m).
double delay_wrap(double d, double m);
// near: d reduced into [-UI, UI): wrap(d, 2 UI), less 2 UI from UI up (the benches' awk: near(UI) = -UI).
double delay_near(double d, double ui);

// ---- tables
struct CodeTables {
    std::vector<std::string> vref, dac;   // by code 0..63, the value as the log prints it
};
CodeTables read_tables_log(const std::string& log);
void write_code_table(const std::string& path, const std::string& header, const std::vector<std::string>& values);
void run_tables(const std::string& log, const std::string& vref_out, const std::string& dac_out);

// ---- deltab
struct ClockEdges {
    double t_c0 = 0, t_c1 = 0;   // s
};
// The DELTAB lines of the measured codes (every code of `codes` exactly once, no other).
std::map<int, ClockEdges> read_delays_log(const std::string& log, const std::vector<int>& codes);

struct DelayTable {
    std::array<double, 128> d0{}, d1{};   // ps, in [0, 2 UI)
    double e0 = 0, e1 = 0;                // code 127 measured less its composition, ps
};
// The composition from the measured codes 0, 8, .., 120, 1 .. 7 and 127 (missing ones: Error).
DelayTable compose_delays(const std::map<int, ClockEdges>& edges, double ui_ps, double t0_ps);
constexpr double kDelaySumTolPs = 20;

struct DeltabOptions {
    std::string log, out, report_log;     // report_log empty: the check's line on stdout
    double ui = 0, t0 = 0;
    std::vector<int> codes;
};
void run_deltab(const DeltabOptions& o);

// ---- pulsediff
struct Record {                           // a two-column wrdata table, as written
    std::string path, header;
    std::vector<double> t, v;             // s, V
};
Record read_record(const std::string& path);
std::vector<double> pulse_difference(const Record& pulse, const Record& zero);
void run_pulsediff(const std::string& pulse, const std::string& zero, const std::string& out);

// ---- energy
struct EnergyLine {
    double e_vdd = 0, e_vddq = 0;         // integrals of the sources' currents, A s
    long bits = 0;
};
EnergyLine read_energy_log(const std::string& log);
double energy_per_bit_pj(const std::vector<EnergyLine>& lines, double vdd, double vddq);
void run_energy(const std::vector<std::string>& logs, double vdd, double vddq);

}  // namespace chosel
