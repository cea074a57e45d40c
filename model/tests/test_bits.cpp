// The bits subcommand on synthetic demultiplexer words written here.
#include "bits.h"
#include "prbs.h"
#include "stim.h"
#include "synth.h"
#include "test.h"
#include "util.h"

using namespace chosel;

namespace {

const double kUi = 800, kWord = 8 * kUi, kVdd = 1.8;

// Words of the received stream rx (8 bits a word, zeros after its end), with clk150 falling in
// the middle of each word's window. Interleave 0 is the lane's (q1_3 q0_3 .. q1_0 q0_0: phase 1's
// bit first), 1 the other (phase 0's first).
void write_words(const std::string& path, const std::vector<int>& rx, int order, bool clock = true,
                 long no_edge_word = -1) {
    size_t words = (rx.size() + 7) / 8;
    auto bit = [&](size_t i) { return i < rx.size() ? rx[i] : 0; };
    t::Synth s;
    s.grid(0, static_cast<double>(words) * kWord, 25.0);
    s.add("v(clk150)", [&](double x) {
        if (!clock || static_cast<long>(x / kWord) == no_edge_word) return kVdd;
        double f = std::fmod(x, kWord);
        return f < kWord / 2 ? kVdd : 0.0;
    });
    // position within a word of output q{p}_{k}
    for (int p = 0; p < 2; ++p)
        for (int k = 3; k >= 0; --k) {
            int first = order == 0 ? (p == 1) : (p == 0);
            size_t pos = static_cast<size_t>(2 * (3 - k) + (first ? 0 : 1));
            s.add("v(q" + std::to_string(p) + "_" + std::to_string(k) + ")", [&, pos](double x) {
                size_t w = static_cast<size_t>(x / kWord);
                return bit(8 * w + pos) ? kVdd : 0.0;
            });
        }
    s.write(path);
}

}  // namespace

// 300 PRBS7 bits sent; received: 13 zeros, then the bits sent with bit 100 flipped. After 4
// words (32 bits) skipped, received bit i is sent bit i + 19, and the bits sent end after
// 300 - 19 = 281 of them: by hand 1 error in 281 bits compared.
TEST(bits_one_flipped_bit_counted_once) {
    std::vector<int> sent = pattern_bits("prbs7:0x7F", 300);
    write_sent(t::tmp("bits_sent.txt"), "dq", "prbs7:0x7F", sent, 5000, kUi);
    std::vector<int> rx(13, 0);
    rx.insert(rx.end(), sent.begin(), sent.end());
    rx[13 + 100] ^= 1;
    write_words(t::tmp("bits_words.txt"), rx, 0);
    BitsOptions o;
    o.windows.push_back({t::tmp("bits_words.txt"), t::tmp("bits_sent.txt"), 4});
    o.vdd = kVdd;
    BitsResult r = compute_bits(o);
    CHECK_EQ(r.errors, 1L);
    CHECK_EQ(r.compared, 281L);
    CHECK_EQ(r.offset, 19L);
    std::string out, err;
    const std::string w = o.windows[0].wave, se = o.windows[0].sent;
    CHECK_EQ(t::run_chosel("bits --wave " + w + " --sent " + se + " --vdd 1.8", &out, &err), 0);
    CHECK_EQ(out, std::string("bit_errors = 1\nbits_compared = 281\n"));
    // two windows: each aligned on its own, errors and bits summed
    CHECK_EQ(t::run_chosel("bits --wave " + w + "," + w + " --sent " + se + "," + se + " --vdd 1.8", &out, &err), 0);
    CHECK_EQ(out, std::string("bit_errors = 2\nbits_compared = 562\n"));
    CHECK(t::run_chosel("bits --wave " + w + "," + w + " --sent " + se + " --vdd 1.8", &out, &err) != 0);
}

// Another shift: 5 zeros first, bits 40 and 200 flipped. By hand: received bit i is sent bit
// i + 27, 273 bits compared, 2 errors. The same stream in the other interleave (phase 0's bit
// first in each pair) is not read as the stream: no offset gives fewer than 20% errors.
TEST(bits_shifted_alignment_found_other_interleave_not_read) {
    std::vector<int> sent = pattern_bits("prbs7:0x7F", 300);
    write_sent(t::tmp("bits_sent.txt"), "dq", "prbs7:0x7F", sent, 5000, kUi);
    std::vector<int> rx(5, 0);
    rx.insert(rx.end(), sent.begin(), sent.end());
    rx[5 + 40] ^= 1;
    rx[5 + 200] ^= 1;
    write_words(t::tmp("bits_words2.txt"), rx, 0);
    BitsOptions o;
    o.windows.push_back({t::tmp("bits_words2.txt"), t::tmp("bits_sent.txt"), 4});
    o.vdd = kVdd;
    BitsResult r = compute_bits(o);
    CHECK_EQ(r.offset, 27L);
    CHECK_EQ(r.errors, 2L);
    CHECK_EQ(r.compared, 273L);
    write_words(t::tmp("bits_words2b.txt"), rx, 1);
    o.windows[0].wave = t::tmp("bits_words2b.txt");
    BitsResult x = compute_bits(o);
    CHECK(x.compared > 0);
    CHECK(static_cast<double>(x.errors) >= 0.2 * static_cast<double>(x.compared));
}

TEST(bits_too_few_bits_or_no_crossing_fail) {
    std::vector<int> sent = pattern_bits("prbs7:0x7F", 100);
    write_sent(t::tmp("bits_sent_short.txt"), "dq", "prbs7:0x7F", sent, 5000, kUi);
    write_words(t::tmp("bits_words3.txt"), sent, 0);
    std::string out, err;
    CHECK_EQ(t::run_chosel("bits --wave " + t::tmp("bits_words3.txt") + " --sent " + t::tmp("bits_sent_short.txt") +
                           " --vdd 1.8", &out, &err), 1);
    CHECK(err.find("no alignment compares 254 bits") != std::string::npos);
    CHECK(out.empty());
    write_words(t::tmp("bits_words4.txt"), sent, 0, false);
    CHECK_EQ(t::run_chosel("bits --wave " + t::tmp("bits_words4.txt") + " --sent " + t::tmp("bits_sent_short.txt") +
                           " --vdd 1.8 --min-bits 20", &out, &err), 1);
    CHECK(err.find("no falling crossing of clk150") != std::string::npos);
    CHECK(out.empty());
    // a word whose clk150 edge is missing: named, not counted as bit errors
    std::vector<int> longer = pattern_bits("prbs7:0x7F", 300);
    write_sent(t::tmp("bits_sent.txt"), "dq", "prbs7:0x7F", longer, 5000, kUi);
    write_words(t::tmp("bits_words5.txt"), longer, 0, true, 20);
    CHECK_EQ(t::run_chosel("bits --wave " + t::tmp("bits_words5.txt") + " --sent " + t::tmp("bits_sent.txt") +
                           " --vdd 1.8", &out, &err), 1);
    CHECK(err.find("before word 20") != std::string::npos);
    CHECK(out.empty());
}
