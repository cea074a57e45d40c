// util: errors, number parsing and small text helpers shared by the model's parts.
#pragma once
#include <stdexcept>
#include <string>
#include <vector>

namespace chosel {

// Every refusal of the model is an Error; the command line turns it into a message on stderr
// and exit status 1.
struct Error : std::runtime_error {
    explicit Error(const std::string& what) : std::runtime_error(what) {}
};

std::string trim(const std::string& s);
std::vector<std::string> split_ws(const std::string& s);
std::vector<std::string> split(const std::string& s, char sep);
std::string lower(std::string s);

// Whole-string conversions; `what` names the quantity in the message of the Error thrown on a
// malformed text. parse_double accepts nan and inf (callers that need finite values check).
double parse_double(const std::string& s, const std::string& what);
long parse_long(const std::string& s, const std::string& what);   // decimal or 0x hex

bool finite(double x);
std::string fmt(const char* f, double x);   // printf-style single number
std::string fmt_list(const std::vector<double>& v, const char* f);

}  // namespace chosel
