#include "char/nldm.h"
#include "common/error.h"
#include "common/files.h"

#include <cmath>
#include <string>

namespace unripple {

namespace {

// lower point of the interval used for x, clamped so the end intervals extrapolate
size_t interval(const std::vector<double>& index, double x)
{
    size_t lower = 0;
    while (lower + 2 < index.size() && x >= index[lower + 1])
        ++lower;
    return lower;
}

// fraction of the way from index[lower] to the next point; 0 on a one-point axis
double fraction(const std::vector<double>& index, size_t lower, double x)
{
    if (index.size() < 2)
        return 0;
    return (x - index[lower]) / (index[lower + 1] - index[lower]);
}

void check_index(const std::vector<double>& index, const char* name)
{
    if (index.empty())
        throw Error(std::string("NLDM table has an empty ") + name);
    for (size_t i = 0; i < index.size(); ++i) {
        if (!std::isfinite(index[i]))
            throw Error(std::string("NLDM table ") + name + " point " + std::to_string(i + 1)
                        + " is not a finite number");
        if (i > 0 && !(index[i] > index[i - 1]))
            throw Error(std::string("NLDM table ") + name + " does not rise strictly at point "
                        + std::to_string(i + 1) + " (" + format_number(index[i]) + " after "
                        + format_number(index[i - 1]) + ")");
    }
}

void check_values(const std::vector<double>& values, size_t expected, const std::string& where)
{
    if (values.size() != expected)
        throw Error("NLDM table " + where + " has " + std::to_string(values.size())
                    + " values where the index has " + std::to_string(expected) + " points");
    for (size_t i = 0; i < values.size(); ++i)
        if (!std::isfinite(values[i]))
            throw Error("NLDM table " + where + " value " + std::to_string(i + 1)
                        + " is not a finite number");
}

}

double Table1::lookup(double x) const
{
    if (index_1.empty() || values.size() != index_1.size())
        throw Error("lookup in an NLDM table with no index or the wrong number of values");

    if (index_1.size() < 2)
        return values[0];

    size_t lower = interval(index_1, x);
    double t = fraction(index_1, lower, x);
    return values[lower] + t * (values[lower + 1] - values[lower]);
}

// bilinear weights on the raw index values, the same formula OpenSTA uses
double Table2::lookup(double x1, double x2) const
{
    if (index_1.empty() || index_2.empty() || values.size() != index_1.size())
        throw Error("lookup in an NLDM table with no index or the wrong number of rows");

    size_t i = interval(index_1, x1);
    size_t j = interval(index_2, x2);
    double t1 = fraction(index_1, i, x1);
    double t2 = fraction(index_2, j, x2);
    size_t i_upper = index_1.size() < 2 ? i : i + 1;
    size_t j_upper = index_2.size() < 2 ? j : j + 1;
    if (values[i].size() != index_2.size() || values[i_upper].size() != index_2.size())
        throw Error("lookup in an NLDM table whose rows do not match index_2");

    return (1 - t1) * (1 - t2) * values[i][j]
         + t1 * (1 - t2) * values[i_upper][j]
         + (1 - t1) * t2 * values[i][j_upper]
         + t1 * t2 * values[i_upper][j_upper];
}

void check_table(const Table1& table)
{
    check_index(table.index_1, "index_1");
    check_values(table.values, table.index_1.size(), "values");
}

void check_table(const Table2& table)
{
    check_index(table.index_1, "index_1");
    check_index(table.index_2, "index_2");
    if (table.values.size() != table.index_1.size())
        throw Error("NLDM table has " + std::to_string(table.values.size())
                    + " rows of values where index_1 has " + std::to_string(table.index_1.size())
                    + " points");
    for (size_t i = 0; i < table.values.size(); ++i)
        check_values(table.values[i], table.index_2.size(), "row " + std::to_string(i + 1));
}

}
