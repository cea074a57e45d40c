#include "prbs.h"

#include "util.h"

namespace chosel {

Prbs::Prbs(int order, uint32_t seed) : order_(order) {
    if (order == 7) tap_ = 6;          // x^7 + x^6 + 1
    else if (order == 15) tap_ = 14;  // x^15 + x^14 + 1
    else throw Error("PRBS order " + std::to_string(order) + " is not 7 or 15");
    mask_ = (1u << order) - 1;
    if (seed == 0 || (seed & ~mask_))
        throw Error("PRBS" + std::to_string(order) + " seed " + std::to_string(seed) +
                    " is not a nonzero " + std::to_string(order) + "-bit state");
    state_ = seed;
}

int Prbs::next() {
    // d[n] = d[n-order] xor d[n-tap]; register bit i holds d[n-1-i]
    int b = static_cast<int>(((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1u);
    state_ = ((state_ << 1) | static_cast<uint32_t>(b)) & mask_;
    return b;
}

std::vector<int> pattern_bits(const std::string& pat, int n) {
    if (n < 0) throw Error("negative bit count");
    // PAT+alt:K: the pattern, then its last K bits replaced by 1, 0, 1, 0, ... (an alternating
    // run, whose candidates are split in both phases: the decision latch's case, R5)
    size_t plus = pat.find('+');
    if (plus != std::string::npos) {
        std::string tail = lower(trim(pat.substr(plus + 1)));
        if (tail.rfind("alt:", 0) != 0) throw Error("pattern '" + pat + "': only +alt:K may follow a pattern");
        long k = parse_long(tail.substr(4), "pattern " + pat);
        if (k < 1 || k > n) throw Error("pattern " + pat + ": an alternating run of " + std::to_string(k) + " bits does not fit in " + std::to_string(n));
        std::vector<int> bits = pattern_bits(pat.substr(0, plus), n);
        for (long i = 0; i < k; ++i) bits[static_cast<size_t>(n - k + i)] = (i % 2 == 0);
        return bits;
    }
    std::vector<int> bits(static_cast<size_t>(n), 0);
    std::string p = lower(trim(pat));
    size_t colon = p.find(':');
    std::string kind = p.substr(0, colon);
    std::string arg = colon == std::string::npos ? "" : p.substr(colon + 1);
    if (kind == "zero" && colon == std::string::npos) return bits;
    if (colon == std::string::npos) throw Error("pattern '" + pat + "' is not prbs7:SEED, prbs15:SEED, pulse:K or zero (each may end in +alt:K)");
    if (kind == "pulse") {
        long k = parse_long(arg, "pattern " + pat);
        if (k < 0 || k >= n) throw Error("pattern " + pat + ": bit " + std::to_string(k) + " is outside 0.." + std::to_string(n - 1));
        bits[static_cast<size_t>(k)] = 1;
        return bits;
    }
    int order = kind == "prbs7" ? 7 : kind == "prbs15" ? 15 : 0;
    if (!order) throw Error("pattern '" + pat + "' is not prbs7:SEED, prbs15:SEED, pulse:K or zero");
    long seed = parse_long(arg, "pattern " + pat);
    if (seed < 0) throw Error("pattern " + pat + ": negative seed");
    Prbs g(order, static_cast<uint32_t>(seed));
    for (int& b : bits) b = g.next();
    return bits;
}

}  // namespace chosel
