#include "sim_test_support.h"

#include "common/files.h"
#include "kit/kit.h"
#include "spice/capacitor_order.h"
#include "spice/extract.h"
#include "spice/netlist.h"

#include <gtest/gtest.h>

using namespace unripple;
using unripple_test::TempFolder;

namespace {

const std::string head = "* NGSPICE file created from cell.ext - technology: sky130A\n\n"
                         ".subckt cell VNB VPB VGND VPWR Y A\n"
                         "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15\n"
                         "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15\n";
const std::string tail = ".ends\n";

}

TEST(CapacitorOrder, EitherOrderOfMagicsCapacitorsGivesOneText)
{
    std::string first = head + "C0 Y VGND 0.57481f\nC1 VPWR Y 0.78026f\nC2 VPB VGND 0\nC3 A Y 0.82932f\n" + tail;
    std::string second = head + "C0 A Y 0.82932f\nC1 VPB VGND 0\nC2 VPWR Y 0.78026f\nC3 Y VGND 0.57481f\n" + tail;
    std::string expected = head + "C0 A Y 0.82932f\nC1 VPB VGND 0\nC2 VPWR Y 0.78026f\nC3 Y VGND 0.57481f\n" + tail;
    EXPECT_EQ(sorted_capacitors(first), expected);
    EXPECT_EQ(sorted_capacitors(second), expected);

    // the netlist still reads, with its zero-valued capacitor
    Subckt subckt = parse_subckt(sorted_capacitors(first), "cell", "sorted");
    EXPECT_EQ(subckt.ports, (std::vector<std::string>{"VNB", "VPB", "VGND", "VPWR", "Y", "A"}));
    EXPECT_NE(sorted_capacitors(first).find("C1 VPB VGND 0\n"), std::string::npos);
}

TEST(CapacitorOrder, ContinuationStaysWithItsCapacitorAndOtherLinesStay)
{
    std::string text = head + "C0 Y VGND\n+ 0.5f\nC1 A Y 0.8f\n" + tail;
    EXPECT_EQ(sorted_capacitors(text), head + "C0 A Y 0.8f\nC1 Y VGND\n+ 0.5f\n" + tail);
    EXPECT_EQ(sorted_capacitors(head + tail), head + tail);
}

TEST(CapacitorOrder, TwoExtractionsOfOneCellWriteTheSameNetlist)
{
    TempFolder folder;
    const std::string cell = "sky130_fd_sc_hd__nand3_2";
    Kit kit = kit_for_cell(cell);
    for (const std::string run : {"first", "second"}) {
        ExtractOptions options;
        options.run_folder = folder / (run + "_run");
        extract_cells(kit, {cell}, folder / run, options);
    }
    std::string first = read_file(folder / ("first/" + cell + ".spice"));
    EXPECT_EQ(first, read_file(folder / ("second/" + cell + ".spice")));
    EXPECT_NE(first.find("\nC0 "), std::string::npos);
}
