// cli: "--name value" options of a subcommand, each declared before use; an unknown option,
// a missing value or a missing required option is an Error naming it.
#pragma once
#include <map>
#include <set>
#include <string>
#include <vector>

namespace chosel {

class Args {
public:
    Args(const std::vector<std::string>& argv, const std::set<std::string>& known);
    bool has(const std::string& name) const { return v_.count(name) > 0; }
    std::string str(const std::string& name) const;                       // required
    std::string str(const std::string& name, const std::string& dflt) const;
    double num(const std::string& name) const;                            // required, finite
    double num(const std::string& name, double dflt) const;
    long integer(const std::string& name) const;
    long integer(const std::string& name, long dflt) const;
private:
    std::map<std::string, std::string> v_;
};

}  // namespace chosel
