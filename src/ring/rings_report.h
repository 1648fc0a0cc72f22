#pragma once

#include <string>
#include <vector>

namespace unripple {

struct RingsReportOptions {
    std::vector<std::string> rings;    // folders that ro wrote
    std::string command;
    std::string commit;                // empty: git rev-parse --short HEAD of the source folder
    std::string output;
    std::string histogram;             // the ring whose stage delay histogram is drawn; empty: the first checked
};

// one row a ring from its ring.json, and its predictions where check has written check.json beside
// it; throws Error on a folder without a ring.json that reads
std::string rings_report(const RingsReportOptions& options);
void run_rings_report(const RingsReportOptions& options);

}
