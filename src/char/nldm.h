#pragma once

#include <vector>

namespace unripple {

// NLDM tables as OpenSTA reads them: bilinear between index points, linear beyond the ends
struct Table1 {
    std::vector<double> index_1;
    std::vector<double> values;
    double lookup(double x) const;
};

struct Table2 {
    std::vector<double> index_1;                 // input transition
    std::vector<double> index_2;                 // load
    std::vector<std::vector<double>> values;     // values[i][j]
    double lookup(double x1, double x2) const;
};

// throw Error on an index that does not rise strictly, or values of the wrong shape
void check_table(const Table1& table);
void check_table(const Table2& table);

}
