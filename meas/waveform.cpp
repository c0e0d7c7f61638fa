#include "waveform.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace nosmeas {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

std::string lower(std::string text)
{
    for (char& c : text)
        if (c >= 'A' && c <= 'Z')
            c = char(c - 'A' + 'a');
    return text;
}

bool blank(const std::string& line)
{
    return line.find_first_not_of(" \t\r") == std::string::npos;
}

std::runtime_error error_at(const std::string& path, long line, const std::string& what)
{
    return std::runtime_error(path + ":" + std::to_string(line) + ": " + what);
}

}

bool parse_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    char* stop = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &stop);
    return *stop == '\0' && errno != ERANGE && std::isfinite(value);
}

const std::vector<double>& Record::column(const std::string& name) const
{
    // ngspice lowercases every vector name, so v(CK) and v(ck) are the same column.
    const std::string wanted = lower(name);
    for (size_t i = 0; i < names.size(); ++i)
        if (lower(names[i]) == wanted)
            return columns[i];

    std::string known;
    for (const auto& n : names)
        known += " " + n;
    throw std::runtime_error(path + ": no column '" + name + "' (columns:" + known + ")");
}

Record read_record(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + ": cannot open file");

    Record record;
    record.path = path;
    std::string line;
    long number = 0;

    // HEADER
    while (std::getline(input, line)) {
        ++number;
        if (!blank(line))
            break;
    }
    const auto header = split(line);
    if (header.empty())
        throw std::runtime_error(path + ": empty file");
    if (lower(header[0]) != "time")
        throw error_at(path, number,
                       "header must start with 'time' (write it with wr_singlescale and wr_vecnames)");
    if (header.size() < 2)
        throw error_at(path, number, "header names no vector");
    record.names.assign(header.begin() + 1, header.end());
    record.columns.resize(record.names.size());

    // ROWS
    while (std::getline(input, line)) {
        ++number;
        if (blank(line))
            continue;
        const auto fields = split(line);
        if (fields.size() != header.size())
            throw error_at(path, number, "expected " + std::to_string(header.size()) + " fields, found " +
                                             std::to_string(fields.size()));

        double value = 0;
        for (size_t i = 0; i < fields.size(); ++i) {
            if (!parse_number(fields[i], value))
                throw error_at(path, number, "not a number: '" + fields[i] + "'");
            if (i == 0) {
                if (!record.time.empty() && !(value > record.time.back()))
                    throw error_at(path, number, "time does not increase");
                record.time.push_back(value);
            } else {
                record.columns[i - 1].push_back(value);
            }
        }
    }

    if (record.time.size() < 2)
        throw std::runtime_error(path + ": fewer than two rows of data");
    return record;
}

std::vector<double> read_numbers(std::istream& input, const std::string& source, int column)
{
    std::vector<double> values;
    std::string line;
    long number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (blank(line) || line[line.find_first_not_of(" \t")] == '#')
            continue;
        const auto fields = split(line);

        std::string field;
        if (column == 0) {
            if (fields.size() != 1)
                throw error_at(source, number, "expected one number, found " + std::to_string(fields.size()) +
                                                   " fields (pick one with --column)");
            field = fields[0];
        } else {
            if (int(fields.size()) < column)
                throw error_at(source, number, "no field " + std::to_string(column));
            field = fields[column - 1];
        }

        double value = 0;
        if (!parse_number(field, value))
            throw error_at(source, number, "not a number: '" + field + "'");
        values.push_back(value);
    }
    return values;
}

}
