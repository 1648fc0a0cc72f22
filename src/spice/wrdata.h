#pragma once

#include <string>
#include <vector>

namespace unripple {

// an ngspice wrdata file written with wr_singlescale: time, then one column a vector
struct Waveforms {
    std::vector<std::string> names;
    std::vector<double> time;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
};

// throws Error on a missing file, a short or garbled row, a time that runs backwards, or fewer than two rows
Waveforms read_wrdata(const std::string& path, const std::vector<std::string>& names);
Waveforms parse_wrdata(const std::string& text, const std::vector<std::string>& names, const std::string& origin);

}
