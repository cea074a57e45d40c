#include "util.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

namespace chosel {

std::string trim(const std::string& s) {
    size_t a = 0, b = s.size();
    while (a < b && std::isspace(static_cast<unsigned char>(s[a]))) ++a;
    while (b > a && std::isspace(static_cast<unsigned char>(s[b - 1]))) --b;
    return s.substr(a, b - a);
}

std::vector<std::string> split_ws(const std::string& s) {
    std::vector<std::string> out;
    std::istringstream in(s);
    std::string w;
    while (in >> w) out.push_back(w);
    return out;
}

std::vector<std::string> split(const std::string& s, char sep) {
    std::vector<std::string> out;
    std::string cur;
    for (char c : s) {
        if (c == sep) { out.push_back(trim(cur)); cur.clear(); }
        else cur += c;
    }
    out.push_back(trim(cur));
    return out;
}

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

double parse_double(const std::string& s, const std::string& what) {
    std::string t = trim(s);
    if (t.empty()) throw Error(what + ": empty where a number was expected");
    char* end = nullptr;
    errno = 0;
    double x = std::strtod(t.c_str(), &end);
    if (end == t.c_str() || *end != '\0' || errno == ERANGE)
        throw Error(what + ": '" + t + "' is not a number");
    return x;
}

long parse_long(const std::string& s, const std::string& what) {
    std::string t = trim(s);
    if (t.empty()) throw Error(what + ": empty where an integer was expected");
    char* end = nullptr;
    errno = 0;
    long x = std::strtol(t.c_str(), &end, 0);
    if (end == t.c_str() || *end != '\0' || errno == ERANGE)
        throw Error(what + ": '" + t + "' is not an integer");
    return x;
}

bool finite(double x) { return std::isfinite(x); }

std::string fmt(const char* f, double x) {
    char buf[64];
    std::snprintf(buf, sizeof buf, f, x);
    return buf;
}

std::string fmt_list(const std::vector<double>& v, const char* f) {
    std::string out;
    for (size_t i = 0; i < v.size(); ++i) {
        if (i) out += ' ';
        out += fmt(f, v[i]);
    }
    return out;
}

}  // namespace chosel
