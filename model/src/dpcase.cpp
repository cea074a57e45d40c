#include "dpcase.h"

#include <fstream>

#include "util.h"

namespace chosel {

DpCase read_dp_case(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read the case " + path);
    DpCase c;
    c.path = path;
    bool have_levels = false, have_m = false, have_span = false;
    std::string line;
    long lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        std::string t = trim(line);
        if (t.empty() || t[0] == '#') continue;
        std::string where = path + " line " + std::to_string(lineno);
        size_t eq = t.find('=');
        if (eq == std::string::npos) throw Error(where + ": not a 'key = value' line");
        std::string key = trim(t.substr(0, eq)), val = trim(t.substr(eq + 1));
        if (key == "levels_mv") {
            for (const std::string& w : split_ws(val)) c.levels.push_back(parse_double(w, where) * 1e-3);
            have_levels = true;
        } else if (key == "m") {
            c.M = static_cast<int>(parse_long(val, where));
            have_m = true;
        } else if (key == "expect_sizes") {
            for (const std::string& w : split_ws(val)) c.expect_sizes.push_back(static_cast<int>(parse_long(w, where)));
        } else if (key == "expect_span_mv") {
            c.expect_span = parse_double(val, where) * 1e-3;
            have_span = true;
        } else if (key == "expect_thresholds_mv") {
            for (const std::string& w : split_ws(val)) c.expect_thresholds.push_back(parse_double(w, where) * 1e-3);
        } else if (key == "expect_error") {
            c.expect_error = val;
        } else {
            throw Error(where + ": unknown key " + key);
        }
    }
    if (!have_levels || !have_m) throw Error(path + ": needs levels_mv and m");
    bool expects_groups = !c.expect_sizes.empty() && have_span;
    if (expects_groups == !c.expect_error.empty())
        throw Error(path + ": needs either expect_sizes and expect_span_mv, or expect_error");
    return c;
}

}  // namespace chosel
