// dp: threshold placement of the reduced-slicer PRDFE, the min-max-span dynamic program of
// "Equalizer Design and Performance Trade-Offs in ADC-Based Serial Links" (Section III,
// equations 4 and 5).
//
// The 8 ISI levels L_h (one per history h = 4 d[n-1] + 2 d[n-2] + d[n-3], in volts relative
// to vref) are sorted ascending, x_1 <= ... <= x_8, and split into M contiguous groups so that
// the largest group span is the least. With D(n, m) the least largest span of the first n
// sorted levels in m groups:
//     D(n, 1) = x_n - x_1                                                          (5)
//     D(n, m) = min over k = 1 .. n-m+1 of  max( x_n - x_{n-k+1}, D(n-k, m-1) )     (4)
// where k is the size of the last group. K(n, m), the k chosen, is kept as a back-pointer and
// walked back from (8, M) to give the groups. Each group's threshold is the centre of its span,
// so no level is further than D(8, M)/2 from its slicer's threshold.
//
// Ties: k runs upwards from 1 and a later k replaces the best only if its span is smaller by
// more than 1 pV, so among equal largest spans the last group is the smallest one that reaches
// it (and so on back through the groups). Equal levels keep their history order.
#pragma once
#include <vector>

namespace chosel {

constexpr int kLevels = 8;           // histories of a three-tap DFE
constexpr double kLevelRange = 0.6;  // |level - vref| beyond this (V) is refused

struct Placement {
    int M = 0;
    std::vector<double> level;       // as given, index = history h (V relative to vref)
    std::vector<int> order;          // order[i] = history of the i-th smallest level
    std::vector<int> first, last;    // group g holds sorted positions first[g] .. last[g]
    std::vector<double> span;        // x_last - x_first of each group (V)
    std::vector<double> threshold;   // centre of each group's span (V relative to vref)
    std::vector<int> group_of;       // group_of[h], groups numbered ascending from 0
    double max_span = 0;             // D(8, M)
};

// The dynamic program on any sorted list x (n >= 1 levels, 1 <= M <= n). Returns the size of
// each group in ascending order and sets *largest to D(n, M).
std::vector<int> min_max_span_groups(const std::vector<double>& x, int M, double* largest);

// Places M thresholds on 8 levels. Refuses (throws Error) a list that is not exactly 8 levels,
// a NaN or infinite level, a level with |level| > 0.6 V (levels are relative to vref), and M
// outside 1..8; each message names what is wrong.
Placement place_thresholds(const std::vector<double>& level, int M);

}  // namespace chosel
