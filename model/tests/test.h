// A plain assert-style test runner: each TEST registers itself; a failed CHECK ends its test
// with the file, line and what was expected; main prints every test and exits non-zero on any
// failure.
#pragma once
#include <cmath>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace t {

struct Failure : std::runtime_error {
    explicit Failure(const std::string& w) : std::runtime_error(w) {}
};

struct Case {
    const char* name;
    std::function<void()> fn;
};
std::vector<Case>& registry();
struct Reg {
    Reg(const char* name, std::function<void()> fn) { registry().push_back({name, std::move(fn)}); }
};

// Where the runner was pointed: tests/cases, a scratch folder, the chosel binary.
extern std::string cases_dir, tmp_dir, chosel_bin;

std::string where(const char* file, int line);
// Runs the chosel binary with arguments; returns its exit status, stdout and stderr in *out, *err.
int run_chosel(const std::string& args, std::string* out, std::string* err);
std::string tmp(const std::string& name);

}  // namespace t

#define TEST(name)                                    \
    static void name();                               \
    static t::Reg reg_##name(#name, name);            \
    static void name()

#define CHECK(cond)                                                                        \
    do {                                                                                   \
        if (!(cond)) throw t::Failure(t::where(__FILE__, __LINE__) + ": CHECK(" #cond ")"); \
    } while (0)

#define CHECK_NEAR(a, b, tol)                                                                    \
    do {                                                                                         \
        double a_ = (a), b_ = (b);                                                               \
        if (!(std::fabs(a_ - b_) <= (tol))) {                                                    \
            std::ostringstream m_;                                                               \
            m_ << t::where(__FILE__, __LINE__) << ": " #a " = " << a_ << ", expected " << b_    \
               << " within " << (tol);                                                           \
            throw t::Failure(m_.str());                                                          \
        }                                                                                        \
    } while (0)

#define CHECK_EQ(a, b)                                                                           \
    do {                                                                                         \
        auto a_ = (a);                                                                           \
        auto b_ = (b);                                                                           \
        if (!(a_ == b_)) {                                                                       \
            std::ostringstream m_;                                                               \
            m_ << t::where(__FILE__, __LINE__) << ": " #a " = " << a_ << ", expected " << b_;    \
            throw t::Failure(m_.str());                                                          \
        }                                                                                        \
    } while (0)

// expr must throw chosel::Error whose message holds `piece`.
#define CHECK_THROWS(expr, piece)                                                                \
    do {                                                                                         \
        bool thrown_ = false;                                                                    \
        try {                                                                                    \
            expr;                                                                                \
        } catch (const chosel::Error& e_) {                                                      \
            thrown_ = true;                                                                      \
            if (std::string(e_.what()).find(piece) == std::string::npos)                         \
                throw t::Failure(t::where(__FILE__, __LINE__) + ": message '" + e_.what() +      \
                                 "' does not hold '" + (piece) + "'");                           \
        }                                                                                        \
        if (!thrown_) throw t::Failure(t::where(__FILE__, __LINE__) + ": " #expr " did not throw"); \
    } while (0)
