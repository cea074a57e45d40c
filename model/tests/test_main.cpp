// chosel_tests CASES_DIR TMP_DIR CHOSEL_BIN: runs every registered test.
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <sys/wait.h>

#include "test.h"
#include "util.h"

namespace t {

std::vector<Case>& registry() {
    static std::vector<Case> r;
    return r;
}

std::string cases_dir, tmp_dir, chosel_bin;

std::string where(const char* file, int line) { return std::string(file) + ":" + std::to_string(line); }

std::string tmp(const std::string& name) { return tmp_dir + "/" + name; }

static std::string slurp(const std::string& path) {
    std::ifstream in(path);
    std::stringstream s;
    s << in.rdbuf();
    return s.str();
}

int run_chosel(const std::string& args, std::string* out, std::string* err) {
    std::string o = tmp("run.out"), e = tmp("run.err");
    std::string cmd = chosel_bin + " " + args + " >" + o + " 2>" + e;
    int st = std::system(cmd.c_str());
    if (out) *out = slurp(o);
    if (err) *err = slurp(e);
    if (st == -1) return -1;
    return WEXITSTATUS(st);
}

}  // namespace t

int main(int argc, char** argv) {
    if (argc != 4) {
        std::fprintf(stderr, "usage: chosel_tests CASES_DIR TMP_DIR CHOSEL_BIN\n");
        return 2;
    }
    t::cases_dir = argv[1];
    t::tmp_dir = argv[2];
    t::chosel_bin = argv[3];
    int failed = 0;
    for (const t::Case& c : t::registry()) {
        std::string why;
        try {
            c.fn();
        } catch (const t::Failure& f) {
            why = f.what();
        } catch (const std::exception& e) {
            why = std::string("unexpected exception: ") + e.what();
        }
        if (why.empty()) std::printf("PASS %s\n", c.name);
        else {
            std::printf("FAIL %s\n     %s\n", c.name, why.c_str());
            ++failed;
        }
        std::fflush(stdout);
    }
    std::printf("%zu tests, %d failed\n", t::registry().size(), failed);
    return failed ? 1 : 0;
}
