#include "cli.h"

#include "util.h"

namespace chosel {

Args::Args(const std::vector<std::string>& argv, const std::set<std::string>& known) {
    for (size_t i = 0; i < argv.size(); ++i) {
        const std::string& a = argv[i];
        if (a.size() < 3 || a.compare(0, 2, "--") != 0) throw Error("unexpected argument '" + a + "'");
        std::string name = a.substr(2);
        if (!known.count(name)) throw Error("unknown option --" + name);
        if (i + 1 >= argv.size()) throw Error("option --" + name + " needs a value");
        if (v_.count(name)) throw Error("option --" + name + " given twice");
        v_[name] = argv[++i];
    }
}

std::string Args::str(const std::string& name) const {
    auto it = v_.find(name);
    if (it == v_.end()) throw Error("missing option --" + name);
    return it->second;
}

std::string Args::str(const std::string& name, const std::string& dflt) const {
    return has(name) ? str(name) : dflt;
}

double Args::num(const std::string& name) const {
    double x = parse_double(str(name), "--" + name);
    if (!finite(x)) throw Error("--" + name + " must be finite");
    return x;
}

double Args::num(const std::string& name, double dflt) const { return has(name) ? num(name) : dflt; }

long Args::integer(const std::string& name) const { return parse_long(str(name), "--" + name); }

long Args::integer(const std::string& name, long dflt) const { return has(name) ? integer(name) : dflt; }

}  // namespace chosel
