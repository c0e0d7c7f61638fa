#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace nosgear {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// key=value words of the command line
class Keys {
public:
    explicit Keys(const std::vector<std::string>& words);

    void allow_only(const std::set<std::string>& names) const;
    bool has(const std::string& name) const { return values_.count(name) != 0; }
    double number(const std::string& name, double fallback) const;
    long whole(const std::string& name, long fallback, long low, long high) const;
    std::string text(const std::string& name, const std::string& fallback) const;

private:
    std::map<std::string, std::string> values_;
};

}
