#include "dp.h"

#include <algorithm>
#include <cmath>
#include <numeric>

#include "util.h"

namespace chosel {

static constexpr double kTie = 1e-12;   // spans within 1 pV are equal

std::vector<int> min_max_span_groups(const std::vector<double>& x, int M, double* largest) {
    const int N = static_cast<int>(x.size());
    if (N < 1 || M < 1 || M > N) throw Error("dynamic program needs 1 <= M <= n");
    // D[n][m] and K[n][m] for n = 1..N, m = 1..M (1-based as in the paper; x_i is x[i-1])
    std::vector<std::vector<double>> D(N + 1, std::vector<double>(M + 1, 0.0));
    std::vector<std::vector<int>> K(N + 1, std::vector<int>(M + 1, 0));
    auto xs = [&](int i) { return x[static_cast<size_t>(i - 1)]; };
    for (int n = 1; n <= N; ++n) {
        D[n][1] = xs(n) - xs(1);                                   // (5)
        K[n][1] = n;
    }
    for (int m = 2; m <= M; ++m) {
        for (int n = m; n <= N; ++n) {
            double best = 0;
            int bestk = 0;
            for (int k = 1; k <= n - m + 1; ++k) {                 // (4)
                double d = std::max(xs(n) - xs(n - k + 1), D[n - k][m - 1]);
                if (bestk == 0 || d < best - kTie) { best = d; bestk = k; }
            }
            D[n][m] = best;
            K[n][m] = bestk;
        }
    }
    std::vector<int> sizes(static_cast<size_t>(M));
    for (int n = N, m = M; m >= 1; --m) {                          // back-pointers
        sizes[static_cast<size_t>(m - 1)] = K[n][m];
        n -= K[n][m];
    }
    if (largest) *largest = D[N][M];
    return sizes;
}

static void check_levels(const std::vector<double>& level, int M) {
    if (level.size() != static_cast<size_t>(kLevels))
        throw Error("garbled ISI list: " + std::to_string(level.size()) +
                    " levels, a three-tap DFE needs exactly 8");
    for (size_t h = 0; h < level.size(); ++h) {
        if (std::isnan(level[h]))
            throw Error("garbled ISI list: level of history " + std::to_string(h) + " is NaN");
        if (std::isinf(level[h]))
            throw Error("garbled ISI list: level of history " + std::to_string(h) + " is infinite");
        if (std::fabs(level[h]) > kLevelRange)
            throw Error("garbled ISI list: level of history " + std::to_string(h) + " is " +
                        fmt("%.1f", level[h] * 1e3) + " mV from vref, beyond +-600 mV");
    }
    if (M < 1 || M > kLevels)
        throw Error("slicer count M = " + std::to_string(M) + " is outside 1..8");
}

Placement place_thresholds(const std::vector<double>& level, int M) {
    check_levels(level, M);
    Placement p;
    p.M = M;
    p.level = level;
    p.order.resize(level.size());
    std::iota(p.order.begin(), p.order.end(), 0);
    std::stable_sort(p.order.begin(), p.order.end(),
                     [&](int a, int b) { return level[static_cast<size_t>(a)] < level[static_cast<size_t>(b)]; });
    std::vector<double> x;
    for (int h : p.order) x.push_back(level[static_cast<size_t>(h)]);
    std::vector<int> sizes = min_max_span_groups(x, M, &p.max_span);
    p.group_of.assign(level.size(), -1);
    int start = 0;
    for (int g = 0; g < M; ++g) {
        int end = start + sizes[static_cast<size_t>(g)] - 1;
        double lo = x[static_cast<size_t>(start)], hi = x[static_cast<size_t>(end)];
        p.first.push_back(start);
        p.last.push_back(end);
        p.span.push_back(hi - lo);
        p.threshold.push_back(0.5 * (lo + hi));
        for (int i = start; i <= end; ++i) p.group_of[static_cast<size_t>(p.order[static_cast<size_t>(i)])] = g;
        start = end + 1;
    }
    return p;
}

}  // namespace chosel
