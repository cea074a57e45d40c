// dpcase: the hand-worked placement cases of tests/cases/dp/, read by the tests and by
// `chosel place --case`. A case file holds '#' comment lines (the working) and
//     levels_mv = L0 L1 ... (relative to vref, by history; nan and inf are read as such)
//     m = M
// then either the expected outcome
//     expect_sizes = n0 n1 ...   (group sizes, ascending groups)
//     expect_span_mv = S
//     expect_thresholds_mv = T0 T1 ...   (optional: the centres, ascending groups)
// or the refusal expected
//     expect_error = TEXT        (a piece of the message)
#pragma once
#include <string>
#include <vector>

namespace chosel {

struct DpCase {
    std::string path;
    std::vector<double> levels;   // V
    int M = 0;
    std::vector<int> expect_sizes;
    double expect_span = 0;       // V
    std::vector<double> expect_thresholds;   // V, empty if not given
    std::string expect_error;
};

DpCase read_dp_case(const std::string& path);

}  // namespace chosel
