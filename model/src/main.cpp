// chosel: the Chosel model's command line. Subcommands stim, codes, eye, bits, place, and the
// characterisation's figures tables, deltab, pulsediff and energy; each error is a message on stderr naming what is wrong, and exit status 1.
#include <cstdio>
#include <iostream>
#include <string>
#include <vector>

#include "bits.h"
#include "cli.h"
#include "codes.h"
#include "dp.h"
#include "dpcase.h"
#include "eye.h"
#include "measure.h"
#include "stim.h"
#include "util.h"

using namespace chosel;

static const char* kUsage =
    "usage: chosel SUBCOMMAND --option value ...\n"
    "  stim   --ui-ps UI --t0-ps T0 --bits N --edge-ps E --out stim.spice --sent sent.txt\n"
    "         [--dq PAT] [--aga PAT] [--agb PAT] [--dqs clock|low] [--dqs-lead-bits L]\n"
    "         [--dqs-tail-bits T] [--sent-aga F] [--sent-agb F] [--skip-bits F]\n"
    "         [--stream-bits S]  (a window: bits F .. F+N-1 of a stream of S bits)\n"
    "         PAT: prbs7:SEED, prbs15:SEED, pulse:K or zero, each may end in +alt:K\n"
    "         (its last K bits 1, 0, 1, 0, ...)\n"
    "  codes  --ui-ps UI --pulse pulse.txt --pulse-launch-ps TP [--aga-launch-ps TA\n"
    "         [--agb-launch-ps TB]] --delays delays.txt --dac dac.txt --vref vref.txt\n"
    "         --out codes.spice --report codes.txt\n"
    "  eye    --wave lane.txt --codes codes.txt --sent sent.txt --vdd V [--skip-bits 3]\n"
    "         (--wave, --sent, --sent-aga, --sent-agb, --skip-bits: a comma list, a window each)\n"
    "         [--min-bits 16] [--pulse pulse.txt --pulse-launch-ps TP [--aga-launch-ps TA\n"
    "         --agb-launch-ps TB --sent-aga F --sent-agb F]] [--dump eye.csv]\n"
    "  bits   --wave words.txt --sent sent.txt --vdd V [--skip-words 4] [--min-bits 254]\n"
    "         (--wave, --sent, --skip-words: a comma list, a window each; min-bits over all)\n"
    "  place  [--m 4] (--levels-mv \"L0 .. L7\" | --case FILE)   levels relative to vref\n"
    "  tables --log tables.log --vref vref.txt --dac dac.txt\n"
    "         (the VREFTAB and DACTAB lines, codes 0..63, into the two tables)\n"
    "  deltab --log delays.log --ui-ps UI --t0-ps T0 --codes \"0 8 .. 127\" --out delays.txt\n"
    "         [--report-log FILE]  (the DELTAB lines of the measured codes into the table of\n"
    "         all 128; the check of code 127 appended to FILE, else on stdout)\n"
    "  pulsediff --pulse pulse1.txt --zero pulse0.txt --out pulse.txt\n"
    "         (the pulse run less the all-0 run, on the all-0 run's mean)\n"
    "  energy --log lane_a.log,lane_b.log --vdd V --vddq VQ   (energy_pj: per bit over all logs)\n";

static int cmd_stim(const Args& a) {
    StimOptions o;
    o.ui = a.num("ui-ps");
    o.t0 = a.num("t0-ps");
    o.bits = static_cast<int>(a.integer("bits"));
    o.edge = a.num("edge-ps", 100);
    o.out = a.str("out");
    o.sent = a.str("sent");
    o.dq = a.str("dq", o.dq);
    o.aga = a.str("aga", o.aga);
    o.agb = a.str("agb", o.agb);
    std::string dqs = a.str("dqs", "clock");
    if (dqs != "clock" && dqs != "low") throw Error("--dqs must be clock or low, not " + dqs);
    o.dqs_clock = dqs == "clock";
    o.dqs_lead = static_cast<int>(a.integer("dqs-lead-bits", 16));
    o.dqs_tail = static_cast<int>(a.integer("dqs-tail-bits", 32));
    o.sent_aga = a.str("sent-aga", "");
    o.sent_agb = a.str("sent-agb", "");
    o.skip = static_cast<int>(a.integer("skip-bits", 0));
    o.stream = static_cast<int>(a.integer("stream-bits", 0));
    run_stim(o);
    return 0;
}

static int cmd_codes(const Args& a) {
    CodesOptions o;
    o.ui = a.num("ui-ps");
    o.pulse = a.str("pulse");
    o.tp = a.num("pulse-launch-ps");
    o.ta = a.num("aga-launch-ps", -1);
    o.tb = a.num("agb-launch-ps", -1);
    o.delays = a.str("delays");
    o.dac = a.str("dac");
    o.vref = a.str("vref");
    o.out = a.str("out");
    o.report = a.str("report");
    run_codes(o);
    return 0;
}

// Windows: --wave, --sent, --sent-aga, --sent-agb and --skip-bits may each be a comma-separated
// list, one entry a window of the run (a single --skip-bits serves every window).
static int cmd_eye(const Args& a) {
    EyeOptions o;
    std::vector<std::string> waves = split_list(a.str("wave")), sents = split_list(a.str("sent"));
    std::vector<std::string> agas = split_list(a.str("sent-aga", "")), agbs = split_list(a.str("sent-agb", ""));
    std::vector<std::string> skips = split_list(a.str("skip-bits", "3"));
    size_t n = waves.size();
    if (sents.size() != n) throw Error("--sent lists " + std::to_string(sents.size()) + " files for " + std::to_string(n) + " windows");
    if (!agas.empty() && agas.size() != n) throw Error("--sent-aga lists another number of files than --wave");
    if (!agbs.empty() && agbs.size() != n) throw Error("--sent-agb lists another number of files than --wave");
    if (skips.size() != 1 && skips.size() != n) throw Error("--skip-bits lists another number of entries than --wave");
    for (size_t k = 0; k < n; ++k) {
        EyeWindow w;
        w.wave = waves[k];
        w.sent = sents[k];
        if (!agas.empty()) w.sent_aga = agas[k];
        if (!agbs.empty()) w.sent_agb = agbs[k];
        w.skip = parse_long(skips[skips.size() == 1 ? 0 : k], "--skip-bits");
        o.windows.push_back(w);
    }
    o.codes = a.str("codes");
    o.vdd = a.num("vdd");
    o.min_bits = a.integer("min-bits", 16);
    o.pulse = a.str("pulse", "");
    o.tp = a.num("pulse-launch-ps", -1);
    o.ta = a.num("aga-launch-ps", -1);
    o.tb = a.num("agb-launch-ps", -1);
    o.dump = a.str("dump", "");
    return run_eye(o);
}

// Windows: --wave, --sent and --skip-words may each be a comma-separated list, one entry a
// window (a single --skip-words serves every window).
static int cmd_bits(const Args& a) {
    BitsOptions o;
    std::vector<std::string> waves = split_list(a.str("wave")), sents = split_list(a.str("sent"));
    std::vector<std::string> skips = split_list(a.str("skip-words", "4"));
    if (sents.size() != waves.size()) throw Error("--sent lists another number of files than --wave");
    if (skips.size() != 1 && skips.size() != waves.size()) throw Error("--skip-words lists another number of entries than --wave");
    for (size_t k = 0; k < waves.size(); ++k)
        o.windows.push_back({waves[k], sents[k], parse_long(skips[skips.size() == 1 ? 0 : k], "--skip-words")});
    o.vdd = a.num("vdd");
    o.min_bits = a.integer("min-bits", 254);
    return run_bits(o);
}

static int cmd_place(const Args& a) {
    std::vector<double> levels;
    int M = static_cast<int>(a.integer("m", 4));
    if (a.has("case") == a.has("levels-mv")) throw Error("give one of --levels-mv and --case");
    if (a.has("case")) {
        DpCase c = read_dp_case(a.str("case"));
        levels = c.levels;
        if (!a.has("m")) M = c.M;
    } else {
        for (const std::string& w : split_ws(a.str("levels-mv"))) levels.push_back(parse_double(w, "--levels-mv") * 1e-3);
    }
    Placement p = place_thresholds(levels, M);
    std::printf("max_span_mv = %.4f\n", p.max_span * 1e3);
    for (int g = 0; g < p.M; ++g) {
        std::string hs;
        for (int i = p.first[static_cast<size_t>(g)]; i <= p.last[static_cast<size_t>(g)]; ++i)
            hs += (hs.empty() ? "" : ",") + std::to_string(p.order[static_cast<size_t>(i)]);
        std::printf("group%d = histories %s span_mv %.4f threshold_mv %.4f\n", g, hs.c_str(),
                    p.span[static_cast<size_t>(g)] * 1e3, p.threshold[static_cast<size_t>(g)] * 1e3);
    }
    return 0;
}

// --codes: the measured delay codes, each in 0..127 once.
static std::vector<int> delay_code_list(const std::string& s) {
    std::vector<int> codes;
    std::vector<bool> seen(kDelayCodes, false);
    for (const std::string& w : split_ws(s)) {
        if (w.size() > 3 || w.find_first_not_of("0123456789") != std::string::npos || std::stol(w) >= kDelayCodes)
            throw Error("--codes: '" + w + "' is not a delay code 0.." + std::to_string(kDelayCodes - 1));
        long c = std::stol(w);   // decimal
        if (seen[static_cast<size_t>(c)]) throw Error("--codes: code " + w + " is listed twice");
        seen[static_cast<size_t>(c)] = true;
        codes.push_back(static_cast<int>(c));
    }
    if (codes.empty()) throw Error("--codes lists no code");
    return codes;
}

static int cmd_deltab(const Args& a) {
    DeltabOptions o;
    o.log = a.str("log");
    o.ui = a.num("ui-ps");
    o.t0 = a.num("t0-ps");
    o.codes = delay_code_list(a.str("codes"));
    o.out = a.str("out");
    o.report_log = a.str("report-log", "");
    run_deltab(o);
    return 0;
}

int main(int argc, char** argv) {
    if (argc < 2 || std::string(argv[1]) == "help" || std::string(argv[1]) == "--help") {
        std::fputs(kUsage, argc < 2 ? stderr : stdout);
        return argc < 2 ? 1 : 0;
    }
    std::string sub = argv[1];
    std::vector<std::string> rest(argv + 2, argv + argc);
    try {
        if (sub == "stim")
            return cmd_stim(Args(rest, {"ui-ps", "t0-ps", "bits", "edge-ps", "out", "sent", "dq", "aga", "agb", "dqs",
                                        "dqs-lead-bits", "dqs-tail-bits", "sent-aga", "sent-agb", "skip-bits", "stream-bits"}));
        if (sub == "codes")
            return cmd_codes(Args(rest, {"ui-ps", "pulse", "pulse-launch-ps", "aga-launch-ps", "agb-launch-ps", "delays",
                                         "dac", "vref", "out", "report"}));
        if (sub == "eye")
            return cmd_eye(Args(rest, {"wave", "codes", "sent", "vdd", "skip-bits", "min-bits", "pulse", "pulse-launch-ps",
                                       "aga-launch-ps", "agb-launch-ps", "sent-aga", "sent-agb", "dump"}));
        if (sub == "bits")
            return cmd_bits(Args(rest, {"wave", "sent", "vdd", "skip-words", "min-bits"}));
        if (sub == "place")
            return cmd_place(Args(rest, {"m", "levels-mv", "case"}));
        if (sub == "tables") {
            Args a(rest, {"log", "vref", "dac"});
            run_tables(a.str("log"), a.str("vref"), a.str("dac"));
            return 0;
        }
        if (sub == "deltab")
            return cmd_deltab(Args(rest, {"log", "ui-ps", "t0-ps", "codes", "out", "report-log"}));
        if (sub == "pulsediff") {
            Args a(rest, {"pulse", "zero", "out"});
            run_pulsediff(a.str("pulse"), a.str("zero"), a.str("out"));
            return 0;
        }
        if (sub == "energy") {
            Args a(rest, {"log", "vdd", "vddq"});
            run_energy(split_list(a.str("log")), a.num("vdd"), a.num("vddq"));
            return 0;
        }
        std::cerr << "chosel: unknown subcommand '" << sub << "'\n" << kUsage;
        return 1;
    } catch (const std::exception& e) {
        std::cerr << "chosel " << sub << ": " << e.what() << '\n';
        return 1;
    }
}
