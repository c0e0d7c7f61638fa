#pragma once

#include <istream>
#include <string>
#include <vector>

namespace nosmeas {

// wrdata file with wr_singlescale and wr_vecnames
struct Record {
    std::string path;
    std::vector<std::string> names;        // vector names after the time column
    std::vector<double> time;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    double begin() const { return time.front(); }
    double end() const { return time.back(); }
};

Record read_record(const std::string& path);

// Column counts from 1. Column 0 expects exactly one number a line.
std::vector<double> read_numbers(std::istream& input, const std::string& source, int column);

bool parse_number(const std::string& text, double& value);

}
