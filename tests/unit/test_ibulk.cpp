#include "sim_test_support.h"

#include "char/characterise.h"
#include "char/simulate.h"
#include "char/waveform.h"
#include "common/files.h"
#include "kit/kit.h"
#include "kit/liberty_parse.h"
#include "spice/deck.h"
#include "spice/extract.h"
#include "spice/netlist.h"
#include "spice/ngspice.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>

using namespace unripple;
using unripple_test::TempFolder;
using unripple_test::measurements;

namespace {

const std::string inv8 = "sky130_fd_sc_hd__inv_8";
const std::string corner_name = "tt_025C_1v80";

// within 1 percent of the larger magnitude, or within 1e-18 C
bool charges_agree(double a, double b)
{
    return std::fabs(a - b) <= std::max(0.01 * std::max(std::fabs(a), std::fabs(b)), 1e-18);
}

}

TEST(SecondSimulation, ChargeToleranceJustPastItsLimit)
{
    EXPECT_TRUE(charges_agree(1.0e-15, 1.0099e-15));
    EXPECT_FALSE(charges_agree(1.0e-15, 1.0102e-15));
    EXPECT_FALSE(charges_agree(1.0102e-15, 1.0e-15));
    EXPECT_TRUE(charges_agree(1.0099e-15, 1.0e-15));
    EXPECT_TRUE(charges_agree(0.5e-18, -0.4e-18));
    EXPECT_FALSE(charges_agree(0.6e-18, -0.6e-18));
}

// The VNB charge of one event on Magic's inv_8, as char measures and reduces it, against ngspice's
// own integral of I(VNB) in a deck that connects the extracted subcircuit by its own port order.
TEST(SecondSimulation, Inv8ExtractedVnbChargeMatchesNgspiceOwnIntegral)
{
    TempFolder folder;
    Kit kit = kit_for_cell(inv8);
    ExtractOptions options;
    options.run_folder = folder / "extract";
    extract_cells(kit, {inv8}, folder / "netlists/extracted", options);

    Corner corner = parse_corner(corner_name);
    LibGroup library = parse_liberty_file_cells(kit.liberty(corner_name), {inv8});
    CellInputs inputs = cell_inputs(inv8, corner, read_header(library), library, folder.path(), "extracted");
    const CellSetup& setup = inputs.setup;
    ASSERT_DOUBLE_EQ(setup.corner.vdd, 1.8);
    ASSERT_DOUBLE_EQ(setup.thresholds.slew_upper_rise - setup.thresholds.slew_lower_rise, 0.6);
    ASSERT_DOUBLE_EQ(setup.thresholds.derate, 1.0);

    // the deck's instance line is written in Magic's port order
    Subckt subckt = parse_subckt(read_file(setup.netlist_path), inv8, setup.netlist_path);
    ASSERT_EQ(subckt.ports, (std::vector<std::string>{"VNB", "VPB", "VGND", "VPWR", "Y", "A"}));

    // A rises at the reference transition into the reference load, where Y falls
    double transition = inputs.grids.transition.front();
    double load = inputs.grids.load.front();
    ASSERT_DOUBLE_EQ(transition, 0.01e-9);
    ASSERT_DOUBLE_EQ(load, 0.0005e-12);
    double ramp = ramp_time(transition, setup.thresholds, Edge::rise);
    PointSpec spec;
    spec.event.pin = "A";
    spec.event.edge = Edge::rise;
    spec.event.switching["Y"] = Edge::fall;
    spec.transition = transition;
    spec.loads["Y"] = load;
    spec.stop_after_ramp = std::max(switching_floor, switching_ramps * ramp);
    spec.max_step = std::max(0.1e-12, ramp / 10);
    Simulator simulator(folder / "runs", Cache(folder / "cache"), SpiceOptions{}, 1);
    std::vector<PointOutcome> outcomes = simulator.run_points({{&setup, spec}}, "ibulk");
    ASSERT_EQ(outcomes.size(), 1u);
    ASSERT_TRUE(outcomes[0].ok) << outcomes[0].error;
    const PointResult& result = outcomes[0].result;
    ASSERT_TRUE(result.waves.count("VNB"));

    std::map<std::string, std::string> fields = {
        {"models", setup.models},
        {"netlist", std::filesystem::absolute(setup.netlist_path).string()},
        {"transition", format_number(transition)},
        {"load", format_number(load)},
        {"step", format_number(spec.max_step)},
        {"stop", format_number(ramp_start + ramp + spec.stop_after_ramp)},
        {"from", format_number(result.window_start)},
        {"to", format_number(result.window_end)}};
    const std::string path = "tests/cases/inv8_extracted_vnb_charge.sp";
    write_atomic(folder / "direct/vnb.sp", render_template(read_file(path), fields, path));
    run_ngspice(folder / "direct", "vnb.sp", {});
    std::map<std::string, double> values = measurements(read_file(folder / "direct/vnb.log"));
    ASSERT_TRUE(values.count("qvnb"));
    ASSERT_TRUE(values.count("qvnb_magnitude"));

    // ngspice integrates the current into the source, which is the current out of the cell's pin
    const Pwl& wave = result.waves.at("VNB");
    double kept = pwl_charge(wave), direct = -values.at("qvnb");
    double kept_magnitude = pwl_magnitude_charge(wave), direct_magnitude = values.at("qvnb_magnitude");
    std::printf("inv_8 extracted, A rise at %g ns into %g fF: VNB net charge %.4f fC reduced, %.4f fC by ngspice; "
                "magnitude %.4f fC reduced, %.4f fC by ngspice\n",
                transition * 1e9, load * 1e15, kept * 1e15, direct * 1e15, kept_magnitude * 1e15,
                direct_magnitude * 1e15);

    // the net charge is well clear of the floor, so a factor of 2 or a swapped sign shows
    ASSERT_GT(std::fabs(direct), 100e-18);
    EXPECT_TRUE(charges_agree(kept, direct));
    EXPECT_FALSE(charges_agree(2 * kept, direct));
    EXPECT_FALSE(charges_agree(0.5 * kept, direct));
    EXPECT_FALSE(charges_agree(-kept, direct));
    EXPECT_TRUE(charges_agree(kept_magnitude, direct_magnitude));
    EXPECT_FALSE(charges_agree(2 * kept_magnitude, direct_magnitude));

    // VNB and VPB are not interchangeable here
    EXPECT_FALSE(charges_agree(pwl_charge(result.waves.at("VPB")), direct));
}
