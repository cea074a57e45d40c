// chosel: the Chosel model's command line. Subcommands stim, codes, eye, bits and place; each
// error is a message on stderr naming what is wrong, and exit status 1.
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
#include "stim.h"
#include "util.h"

using namespace chosel;

static const char* kUsage =
    "usage: chosel SUBCOMMAND --option value ...\n"
    "  stim   --ui-ps UI --t0-ps T0 --bits N --edge-ps E --out stim.spice --sent sent.txt\n"
    "         [--dq PAT] [--aga PAT] [--agb PAT] [--dqs clock|low] [--dqs-lead-bits L]\n"
    "         [--dqs-tail-bits T] [--sent-aga F] [--sent-agb F]\n"
    "         PAT: prbs7:SEED, prbs15:SEED, pulse:K or zero, each may end in +alt:K\n"
    "         (its last K bits 1, 0, 1, 0, ...)\n"
    "  codes  --ui-ps UI --pulse pulse.txt --pulse-launch-ps TP [--aga-launch-ps TA\n"
    "         [--agb-launch-ps TB]] --delays delays.txt --dac dac.txt --vref vref.txt\n"
    "         --out codes.spice --report codes.txt\n"
    "  eye    --wave lane.txt --codes codes.txt --sent sent.txt --vdd V [--skip-bits 3]\n"
    "         [--min-bits 16] [--pulse pulse.txt --pulse-launch-ps TP [--aga-launch-ps TA\n"
    "         --agb-launch-ps TB --sent-aga F --sent-agb F]] [--dump eye.csv]\n"
    "  bits   --wave words.txt --sent sent.txt --vdd V [--skip-words 4] [--min-bits 254]\n"
    "  place  [--m 4] (--levels-mv \"L0 .. L7\" | --case FILE)   levels relative to vref\n";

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

static int cmd_eye(const Args& a) {
    EyeOptions o;
    o.wave = a.str("wave");
    o.codes = a.str("codes");
    o.sent = a.str("sent");
    o.vdd = a.num("vdd");
    o.skip = a.integer("skip-bits", 3);
    o.min_bits = a.integer("min-bits", 16);
    o.pulse = a.str("pulse", "");
    o.tp = a.num("pulse-launch-ps", -1);
    o.ta = a.num("aga-launch-ps", -1);
    o.tb = a.num("agb-launch-ps", -1);
    o.sent_aga = a.str("sent-aga", "");
    o.sent_agb = a.str("sent-agb", "");
    o.dump = a.str("dump", "");
    return run_eye(o);
}

static int cmd_bits(const Args& a) {
    BitsOptions o;
    o.wave = a.str("wave");
    o.sent = a.str("sent");
    o.vdd = a.num("vdd");
    o.skip_words = a.integer("skip-words", 4);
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
                                        "dqs-lead-bits", "dqs-tail-bits", "sent-aga", "sent-agb"}));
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
        std::cerr << "chosel: unknown subcommand '" << sub << "'\n" << kUsage;
        return 1;
    } catch (const std::exception& e) {
        std::cerr << "chosel " << sub << ": " << e.what() << '\n';
        return 1;
    }
}
