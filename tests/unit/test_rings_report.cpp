#include "sim_test_support.h"

#include "common/error.h"
#include "common/files.h"
#include "ring/rings_report.h"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

using namespace unripple;
using unripple_test::CommandResult;
using unripple_test::TempFolder;
using unripple_test::run_unripple;

namespace {

// a ring folder from ro, with a check.json of known figures beside it
std::string checked_ring(const TempFolder& folder, const std::string& name, double sdf_error, bool passed,
                         const std::string& histogram)
{
    CommandResult result = run_unripple({"ro", "--cell", "sky130_fd_sc_hd__inv_8", "--stages", "3", "--name", name,
                                         "--lib", "lib/unripple_tt.lib", "--build", folder / "build"},
                                        folder.path());
    EXPECT_EQ(result.status, 0) << result.err;
    std::string ring = folder / ("build/ro/" + name);
    auto prediction = [](double period, double period_error, double current, double current_error) {
        return nlohmann::json{{"period_ns", period},
                              {"period_error_pct", period_error},
                              {"current_ma", current},
                              {"current_error_pct", current_error}};
    };
    nlohmann::json check = {{"ngspice", {{"period_ns", 0.2}, {"current_ma", 0.5}}},
                            {"sta_sdf", prediction(0.21, sdf_error, 0.48, -4.0)},
                            {"sta_own", prediction(0.19, -5.0, 0.52, 4.0)},
                            {"icarus", prediction(0.2002, 0.1, 0.4995, -0.1)},
                            {"sta_liberty", {{"period_ns", 0.17}, {"period_error_pct", -15.0}}},
                            {"passed", passed},
                            {"commit", "abc123"},
                            {"stage_error_histogram", {histogram}}};
    write_atomic(ring + "/check.json", check.dump(2));
    return ring;
}

}

TEST(RingsReport, PredictionsWithTheirErrorsAndTheFirstRingsHistogram)
{
    TempFolder folder;
    RingsReportOptions options;
    options.rings = {checked_ring(folder, "first", 5.0, true, "  +5 to +6 %    # 1"),
                     checked_ring(folder, "second", 12.5, false, "  +12 to +13 %  # 1")};
    options.command = "unripple report rings";
    options.commit = "abc123";
    std::string text = rings_report(options);

    EXPECT_NE(text.find("| first | 0.2000 | 0.2100 (+5.00 %) | 0.1900 (-5.00 %) | 0.2002 (+0.10 %) | 0.1700 (-15.00 %) | within | "
                        "abc123 |"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("| second | 0.2000 | 0.2100 (+12.50 %) |"), std::string::npos) << text;
    EXPECT_NE(text.find("| first | 0.50000 | 0.48000 (-4.00 %) | 0.52000 (+4.00 %) | 0.49950 (-0.10 %) | within |"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("| outside |"), std::string::npos) << text;
    EXPECT_NE(text.find("## Stage delays of first"), std::string::npos) << text;
    EXPECT_NE(text.find("+5 to +6 %"), std::string::npos);
    EXPECT_EQ(text.find("+12 to +13 %"), std::string::npos);

    options.histogram = "second";
    text = rings_report(options);
    EXPECT_NE(text.find("## Stage delays of second"), std::string::npos) << text;
    EXPECT_NE(text.find("+12 to +13 %"), std::string::npos);
}

TEST(RingsReport, UnknownHistogramRingAndGarbledCheckFileAreRefused)
{
    TempFolder folder;
    RingsReportOptions options;
    options.rings = {checked_ring(folder, "first", 5.0, true, "  +5 to +6 %    # 1")};
    options.command = "unripple report rings";
    options.commit = "abc123";
    options.histogram = "nosuch";
    EXPECT_THROW(rings_report(options), Error);

    options.histogram.clear();
    write_atomic(options.rings.front() + "/check.json", "{\"ngspice\": ");
    try {
        rings_report(options);
        FAIL() << "a garbled check.json was read";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("does not read"), std::string::npos) << error.what();
    }
}

TEST(RingsReport, RingWithoutCheckFileHasNoPredictions)
{
    TempFolder folder;
    CommandResult result = run_unripple({"ro", "--cell", "sky130_fd_sc_hd__inv_8", "--stages", "3", "--lib",
                                         "lib/unripple_tt.lib", "--build", folder / "build"},
                                        folder.path());
    ASSERT_EQ(result.status, 0) << result.err;
    RingsReportOptions options;
    options.rings = {folder / "build/ro/ro3_inv"};
    options.command = "unripple report rings";
    options.commit = "abc123";
    std::string text = rings_report(options);
    EXPECT_NE(text.find("| ro3_inv | sky130_fd_sc_hd__inv_8 | A to Y |"), std::string::npos) << text;
    EXPECT_EQ(text.find("## Predictions"), std::string::npos) << text;
}
