// prbs: the bit patterns of the stimulus.
//   prbs7:SEED   x^7 + x^6 + 1:   d[n] = d[n-6] xor d[n-7]     (period 127)
//   prbs15:SEED  x^15 + x^14 + 1: d[n] = d[n-14] xor d[n-15]   (period 32767)
//   pulse:K      a single 1 at bit K, else 0
//   zero         all 0
// A Fibonacci register holds the last bits, the newest in bit 0; each step shifts in the new
// bit, which is also the bit sent. SEED is the register's start state (nonzero, within its
// width), so the first bit sent is the first new bit after the seed.
#pragma once
#include <cstdint>
#include <string>
#include <vector>

namespace chosel {

class Prbs {
public:
    Prbs(int order, uint32_t seed);   // order 7 or 15
    int next();
    uint32_t state() const { return state_; }
private:
    int order_, tap_;
    uint32_t state_, mask_;
};

// n bits of the pattern PAT (syntax above); a malformed pattern is an Error naming it.
std::vector<int> pattern_bits(const std::string& pat, int n);

}  // namespace chosel
