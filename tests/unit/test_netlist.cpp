#include "sim_test_support.h"

#include "common/error.h"
#include "common/files.h"
#include "spice/netlist.h"

#include <gtest/gtest.h>

#include <filesystem>

using namespace unripple;

namespace {

const std::string inv_8 = "sky130_fd_sc_hd__inv_8";

const std::string kit_inv_8 = R"(* kit order
.subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X8 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X9 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X10 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X11 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X12 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X13 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X14 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X15 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
)";

// a small inverter with the given port list
std::string small_inverter(const std::string& ports)
{
    return ".subckt sky130_fd_sc_hd__inv_1 " + ports +
           "\n"
           "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
           "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
           ".ends\n";
}

// every port is connected to the node of its own name
void expect_connected_by_name(const Subckt& cell)
{
    std::vector<std::string> words = split_words(instance_line(cell, "Xdut"));
    ASSERT_EQ(words.size(), cell.ports.size() + 2);
    EXPECT_EQ(words.front(), "Xdut");
    EXPECT_EQ(words.back(), cell.name);
    for (size_t i = 0; i < cell.ports.size(); ++i)
        EXPECT_EQ(words[i + 1], lower(cell.ports[i]));
}

}

TEST(Netlist, KitOrderAndMagicOrderAgree)
{
    Subckt kit = parse_subckt(kit_inv_8, inv_8, "kit.spice");
    Subckt magic = read_subckt("tests/fixtures/inv_8_reordered.spice", inv_8);

    EXPECT_EQ(kit.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(magic.ports, (std::vector<std::string>{"VNB", "VPB", "VGND", "VPWR", "Y", "A"}));
    for (const Subckt* cell : {&kit, &magic}) {
        EXPECT_EQ(cell->name, inv_8);
        EXPECT_EQ(cell->inputs, std::vector<std::string>{"A"});
        EXPECT_EQ(cell->outputs, std::vector<std::string>{"Y"});
        EXPECT_EQ(cell->text.rfind(".subckt " + inv_8, 0), 0u);
        expect_connected_by_name(*cell);
    }
    EXPECT_EQ(instance_line(kit, "X1"), "X1 a vgnd vnb vpb vpwr y " + inv_8);
    EXPECT_EQ(instance_line(magic, "X1"), "X1 vnb vpb vgnd vpwr y a " + inv_8);
}

TEST(Netlist, MissingPgPortThrowsOneLine)
{
    for (const char* pin : pg_pins) {
        std::string ports;
        for (const char* other : pg_pins)
            if (std::string(other) != pin)
                ports += std::string(other) + " ";
        try {
            parse_subckt(small_inverter("A " + ports + "Y"), "sky130_fd_sc_hd__inv_1", "short.spice");
            ADD_FAILURE() << "no error without " << pin;
        } catch (const Error& error) {
            std::string message = error.what();
            EXPECT_EQ(message.find('\n'), std::string::npos) << message;
            EXPECT_NE(message.find(pin), std::string::npos) << message;
        }
    }
}

TEST(Netlist, PortReachingNoTransistorThrows)
{
    EXPECT_NO_THROW(parse_subckt(small_inverter("A VGND VNB VPB VPWR Y"), "sky130_fd_sc_hd__inv_1", "good.spice"));
    EXPECT_THROW(parse_subckt(small_inverter("A B VGND VNB VPB VPWR Y"), "sky130_fd_sc_hd__inv_1", "spare.spice"),
                 Error);
}

TEST(Netlist, MissingCellThrows)
{
    EXPECT_THROW(parse_subckt(kit_inv_8, "sky130_fd_sc_hd__inv_4", "kit.spice"), Error);

    // a longer name that begins with the wanted one is another cell
    EXPECT_THROW(parse_subckt(kit_inv_8, "sky130_fd_sc_hd__inv", "kit.spice"), Error);

    EXPECT_THROW(read_subckt("tests/fixtures/no_such_netlist.spice", inv_8), Error);

    std::string cut = kit_inv_8.substr(0, kit_inv_8.find(".ends"));
    EXPECT_THROW(parse_subckt(cut, inv_8, "cut.spice"), Error);
}

TEST(Netlist, ContinuationLinesAreJoined)
{
    std::string text = ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB\n"
                       "+ VPB VPWR Y\n"
                       "X0 Y A VPWR VPB\n"
                       "+ sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
                       "X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt\n"
                       "+ w=1e+06u l=150000u\n"
                       "* comment between the devices\n"
                       "X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                       "X3 a_113_47# A Y VNB\n"
                       "+ sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                       ".ends\n";
    Subckt cell = parse_subckt(text, "sky130_fd_sc_hd__nand2_1", "joined.spice");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(cell.inputs, (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(cell.outputs, std::vector<std::string>{"Y"});

    // the decks get the text as written
    EXPECT_EQ(cell.text, text);
}

// a sign-off run hands its netlist as a file that includes the project's own
TEST(Netlist, IncludedNetlistIsFollowed)
{
    unripple_test::TempFolder folder;
    std::filesystem::create_directories(folder / "cells");
    write_atomic(folder / "cells/inv_8.spice", kit_inv_8);
    write_atomic(folder / "absolute.spice", "* the cells of a bench\n.include \"" + (folder / "cells/inv_8.spice") + "\"");
    write_atomic(folder / "relative.spice", "* the cells of a bench\n.INC cells/inv_8.spice\n");
    for (const char* name : {"absolute.spice", "relative.spice"}) {
        SCOPED_TRACE(name);
        Subckt cell = read_subckt(folder / name, inv_8);
        EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
        EXPECT_EQ(cell.outputs, std::vector<std::string>{"Y"});
    }

    // the text that the cache key hashes holds the included file, so a change there is seen
    std::string before = resolved_netlist_text(folder / "relative.spice");
    EXPECT_NE(before.find("X15 VPWR A Y VPB"), std::string::npos);
    std::string changed = kit_inv_8;
    changed.replace(changed.find("w=650000u"), 9, "w=420000u");
    write_atomic(folder / "cells/inv_8.spice", changed);
    EXPECT_NE(resolved_netlist_text(folder / "relative.spice"), before);

    // a missing file and an include of itself fail
    write_atomic(folder / "missing.spice", ".include \"cells/nothing.spice\"\n");
    try {
        read_subckt(folder / "missing.spice", inv_8);
        ADD_FAILURE() << "a missing include was read";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("cells/nothing.spice, which is missing"), std::string::npos)
            << error.what();
    }
    write_atomic(folder / "loop.spice", ".include loop.spice\n");
    EXPECT_THROW(resolved_netlist_text(folder / "loop.spice"), Error);
}
