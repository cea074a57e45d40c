#include "bits.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>

#include "stim.h"
#include "util.h"
#include "wave.h"

namespace chosel {

std::vector<int> word_bits(const std::array<std::array<int, 4>, 2>& q) {
    std::vector<int> out;
    for (size_t k = 0; k < 4; ++k) {       // q3 (oldest) first; phase 1's bit is a DQS cycle older
        out.push_back(q[1][k]);
        out.push_back(q[0][k]);
    }
    return out;
}

BitsResult align_and_count(const std::vector<int>& r, const std::vector<int>& sent, long min_bits) {
    const long S = static_cast<long>(sent.size());
    bool any = false, good = false;
    BitsResult best;
    double best_frac = 2;
    {
        const long R = static_cast<long>(r.size());
        for (long o = -(R - 1); o <= S - 1; ++o) {
            long i0 = std::max(0L, -o), i1 = std::min(R, S - o);   // r[i] against s[i + o]
            long n = i1 - i0;
            if (n < min_bits || n <= 0) continue;
            long e = 0;
            for (long i = i0; i < i1; ++i) e += r[static_cast<size_t>(i)] != sent[static_cast<size_t>(i + o)];
            double frac = static_cast<double>(e) / static_cast<double>(n);
            BitsResult c{e, n, o};
            if (frac < 0.2) {
                if (!good || n > best.compared || (n == best.compared && e < best.errors)) best = c;
                good = true;
            } else if (!good && frac < best_frac) {
                best = c;
                best_frac = frac;
            }
            any = true;
        }
    }
    if (!any)
        throw Error("no alignment compares " + std::to_string(min_bits) + " bits (" + std::to_string(S) +
                    " sent, " + std::to_string(r.size()) + " received)");
    return best;
}

// One crossing a word: a gap between crossings more than 25% off the median is a missing or
// extra edge, which would shift every later word (R12: named, never counted as errors).
static void check_word_clock(const std::vector<double>& xs) {
    if (xs.size() < 3) return;
    std::vector<double> gaps;
    for (size_t i = 1; i < xs.size(); ++i) gaps.push_back(xs[i] - xs[i - 1]);
    std::vector<double> sorted = gaps;
    std::nth_element(sorted.begin(), sorted.begin() + static_cast<long>(sorted.size() / 2), sorted.end());
    double median = sorted[sorted.size() / 2];
    for (size_t i = 0; i < gaps.size(); ++i)
        if (std::fabs(gaps[i] - median) > 0.25 * median)
            throw Error("clk150 falls " + fmt("%.1f", gaps[i]) + " ps after the crossing before word " +
                        std::to_string(i + 1) + " (words are " + fmt("%.1f", median) + " ps apart): a missing or extra edge");
}

static BitsResult window_bits(const BitsWindow& w, double vdd, long min_bits) {
    if (w.skip_words < 0) throw Error("--skip-words must not be negative");
    Sent sent = read_sent(w.sent);
    Table tb = Table::read(w.wave);
    Signal clk = tb.signal("v(clk150)");
    std::array<std::array<Signal, 4>, 2> q;
    for (int p = 0; p < 2; ++p)
        for (int k = 0; k < 4; ++k)
            q[static_cast<size_t>(p)][static_cast<size_t>(k)] = tb.signal("v(q" + std::to_string(p) + "_" + std::to_string(3 - k) + ")");
    std::vector<double> xs = falling_crossings(clk, vdd / 2, 0.1 * vdd);
    if (xs.empty()) throw Error("no falling crossing of clk150 at vdd/2 in " + w.wave);
    check_word_clock(xs);
    if (static_cast<long>(xs.size()) <= w.skip_words)
        throw Error("only " + std::to_string(xs.size()) + " words in " + w.wave + ", all skipped");
    std::vector<int> rx;
    for (size_t k = static_cast<size_t>(w.skip_words); k < xs.size(); ++k) {
        std::array<std::array<int, 4>, 2> word{};
        for (size_t p = 0; p < 2; ++p)
            for (size_t b = 0; b < 4; ++b) word[p][b] = q[p][b].at(xs[k]) > vdd / 2;
        std::vector<int> b = word_bits(word);
        rx.insert(rx.end(), b.begin(), b.end());
    }
    BitsResult r = align_and_count(rx, sent.bits, min_bits);
    std::cerr << "chosel bits: " << w.wave << ": " << xs.size() << " words, " << w.skip_words
              << " skipped; received bit i is sent bit i + " << r.offset << "; " << r.errors << " errors in "
              << r.compared << " bits\n";
    return r;
}

BitsResult compute_bits(const BitsOptions& o) {
    if (!(o.vdd > 0) || !finite(o.vdd)) throw Error("--vdd must be a positive number");
    if (o.windows.empty()) throw Error("no window to check");
    long n = static_cast<long>(o.windows.size());
    long each = (o.min_bits + n - 1) / n;
    BitsResult sum;
    for (const BitsWindow& w : o.windows) {
        BitsResult r = window_bits(w, o.vdd, each);
        sum.errors += r.errors;
        sum.compared += r.compared;
        sum.offset = r.offset;
    }
    if (sum.compared < o.min_bits)
        throw Error("only " + std::to_string(sum.compared) + " bits compared in all, fewer than " + std::to_string(o.min_bits));
    return sum;
}

int run_bits(const BitsOptions& o) {
    BitsResult r = compute_bits(o);
    std::printf("bit_errors = %ld\n", r.errors);
    std::printf("bits_compared = %ld\n", r.compared);
    return 0;
}

}  // namespace chosel
