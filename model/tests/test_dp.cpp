// The dynamic program against the hand-worked cases of tests/cases/dp/, and the refusals.
#include <algorithm>
#include <filesystem>

#include "dp.h"
#include "dpcase.h"
#include "test.h"
#include "util.h"

using namespace chosel;

static std::vector<std::string> dp_cases() {
    std::vector<std::string> out;
    for (const auto& e : std::filesystem::directory_iterator(t::cases_dir + "/dp"))
        if (e.path().extension() == ".txt") out.push_back(e.path().string());
    std::sort(out.begin(), out.end());
    return out;
}

static void check_case(const DpCase& c) {
    Placement p = place_thresholds(c.levels, c.M);
    std::vector<int> sizes;
    for (int g = 0; g < p.M; ++g) sizes.push_back(p.last[static_cast<size_t>(g)] - p.first[static_cast<size_t>(g)] + 1);
    if (sizes != c.expect_sizes) throw t::Failure(c.path + ": group sizes differ from the hand-worked ones");
    if (std::fabs(p.max_span - c.expect_span) > 1e-9)
        throw t::Failure(c.path + ": largest span " + fmt("%.4f", p.max_span * 1e3) + " mV, hand-worked " +
                         fmt("%.4f", c.expect_span * 1e3));
    if (!c.expect_thresholds.empty()) {
        if (c.expect_thresholds.size() != p.threshold.size()) throw t::Failure(c.path + ": threshold count differs");
        for (size_t g = 0; g < p.threshold.size(); ++g)
            if (std::fabs(p.threshold[g] - c.expect_thresholds[g]) > 1e-9)
                throw t::Failure(c.path + ": threshold " + std::to_string(g) + " is " + fmt("%.4f", p.threshold[g] * 1e3) + " mV");
    }
    // every history in exactly the group that holds its sorted position
    for (int h = 0; h < kLevels; ++h) {
        int g = p.group_of[static_cast<size_t>(h)];
        CHECK(g >= 0 && g < p.M);
        double L = c.levels[static_cast<size_t>(h)];
        CHECK(L >= p.threshold[static_cast<size_t>(g)] - p.span[static_cast<size_t>(g)] / 2 - 1e-12);
        CHECK(L <= p.threshold[static_cast<size_t>(g)] + p.span[static_cast<size_t>(g)] / 2 + 1e-12);
    }
}

// Every case is checked; the failures of all of them are reported together.
TEST(dp_hand_worked_groupings) {
    int expected = 0;
    std::string failures;
    for (const std::string& f : dp_cases()) {
        DpCase c = read_dp_case(f);
        if (!c.expect_error.empty()) continue;
        try {
            check_case(c);
        } catch (const t::Failure& e) {
            failures += std::string(failures.empty() ? "" : "\n     ") + e.what();
        }
        ++expected;
    }
    if (!failures.empty()) throw t::Failure(failures);
    CHECK(expected >= 5);
}

TEST(dp_garbled_lists_refused) {
    int refused = 0;
    for (const std::string& f : dp_cases()) {
        DpCase c = read_dp_case(f);
        if (c.expect_error.empty()) continue;
        CHECK_THROWS(place_thresholds(c.levels, c.M), c.expect_error);
        ++refused;
    }
    CHECK(refused >= 5);
}

TEST(dp_cli_refuses_garbled_lists) {
    for (const std::string& f : dp_cases()) {
        DpCase c = read_dp_case(f);
        std::string out, err;
        int st = t::run_chosel("place --case " + f, &out, &err);
        if (c.expect_error.empty()) {
            if (st != 0) throw t::Failure(f + ": chosel place failed: " + err);
            CHECK(out.find("max_span_mv = ") != std::string::npos);
        } else {
            if (st != 1) throw t::Failure(f + ": chosel place exited " + std::to_string(st) + ", expected 1");
            if (err.find(c.expect_error) == std::string::npos) throw t::Failure(f + ": stderr '" + err + "' lacks the reason");
            CHECK(out.empty());
        }
    }
}

// The recursion against every contiguous grouping, on lists with ties and equal levels.
TEST(dp_matches_exhaustive_search) {
    std::vector<std::vector<double>> lists = {
        {-0.088, -0.073, -0.048, -0.033, 0.032, 0.047, 0.072, 0.087},
        {0, 0, 0, 0, 0, 0, 0, 0},
        {-0.3, -0.29, 0.0, 0.01, 0.02, 0.25, 0.26, 0.5},
        {0.001, 0.004, 0.009, 0.016, 0.025, 0.036, 0.049, 0.064},
    };
    for (const auto& x : lists) {
        for (int M = 1; M <= 8; ++M) {
            double best = 1e9;
            // cut masks over the 7 gaps with M-1 cuts
            for (int mask = 0; mask < 128; ++mask) {
                if (__builtin_popcount(static_cast<unsigned>(mask)) != M - 1) continue;
                double worst = 0;
                int start = 0;
                for (int i = 0; i < 8; ++i)
                    if (i == 7 || (mask >> i) & 1) {
                        worst = std::max(worst, x[static_cast<size_t>(i)] - x[static_cast<size_t>(start)]);
                        start = i + 1;
                    }
                best = std::min(best, worst);
            }
            double d = 0;
            std::vector<int> sizes = min_max_span_groups(x, M, &d);
            CHECK_NEAR(d, best, 1e-12);
            int n = 0;
            for (int s : sizes) { CHECK(s >= 1); n += s; }
            CHECK_EQ(n, 8);
            Placement p = place_thresholds(x, M);
            CHECK_NEAR(p.max_span, best, 1e-12);
            double largest = 0;
            for (double s : p.span) largest = std::max(largest, s);
            CHECK_NEAR(largest, p.max_span, 1e-15);
        }
    }
}
