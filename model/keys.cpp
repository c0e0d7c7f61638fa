#include "keys.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>

namespace nosgear {

Keys::Keys(const std::vector<std::string>& words)
{
    for (const auto& word : words) {
        const auto equals = word.find('=');
        if (equals == std::string::npos || equals == 0)
            throw UsageError("'" + word + "' is not key=value");
        const std::string name = word.substr(0, equals);
        if (!values_.emplace(name, word.substr(equals + 1)).second)
            throw UsageError("key " + name + " is given twice");
    }
}

void Keys::allow_only(const std::set<std::string>& names) const
{
    for (const auto& [name, value] : values_)
        if (!names.count(name))
            throw UsageError("unknown key '" + name + "'");
}

double Keys::number(const std::string& name, double fallback) const
{
    const auto found = values_.find(name);
    if (found == values_.end())
        return fallback;
    const std::string& text = found->second;
    char* stop = nullptr;
    errno = 0;
    const double value = std::strtod(text.c_str(), &stop);
    if (text.empty() || *stop != '\0' || errno == ERANGE || !std::isfinite(value))
        throw UsageError(name + " needs a number, got '" + text + "'");
    return value;
}

long Keys::whole(const std::string& name, long fallback, long low, long high) const
{
    const double value = number(name, double(fallback));
    if (value != std::floor(value) || value < low || value > high)
        throw UsageError(name + " needs a whole number from " + std::to_string(low) + " to " + std::to_string(high));
    return long(value);
}

std::string Keys::text(const std::string& name, const std::string& fallback) const
{
    const auto found = values_.find(name);
    return found == values_.end() ? fallback : found->second;
}

}
