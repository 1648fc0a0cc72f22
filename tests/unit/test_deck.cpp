#include "common/error.h"
#include "spice/deck.h"

#include <gtest/gtest.h>

using namespace unripple;

namespace {

const std::string header = "* unripple dc deck: {{cell}} at {{ corner }}\n.include \"{{netlist}}\"\n{{cell}}_end\n";

const std::map<std::string, std::string> fields = {
    {"cell", "sky130_fd_sc_hd__inv_8"},
    {"corner", "tt_025C_1v80"},
    {"netlist", "build/netlists/sky130_fd_sc_hd__inv_8.spice"}};

}

TEST(Deck, FillsEveryField)
{
    EXPECT_EQ(render_template(header, fields, "dc.sp"),
              "* unripple dc deck: sky130_fd_sc_hd__inv_8 at tt_025C_1v80\n"
              ".include \"build/netlists/sky130_fd_sc_hd__inv_8.spice\"\n"
              "sky130_fd_sc_hd__inv_8_end\n");

    // braces of a single pair are ngspice parameters and stay
    EXPECT_EQ(render_template("vvpwr vpwr 0 {vdd} {{cell}}", {{"cell", "x"}}, "tran.sp"), "vvpwr vpwr 0 {vdd} x");
    EXPECT_EQ(render_template("no fields\n", {}, "plain.sp"), "no fields\n");
}

TEST(Deck, MissingFieldThrows)
{
    std::map<std::string, std::string> partial = fields;
    partial.erase("netlist");
    EXPECT_THROW(render_template(header, partial, "dc.sp"), Error);
}

TEST(Deck, UnusedFieldThrows)
{
    std::map<std::string, std::string> extra = fields;
    extra["loads"] = "cy y 0 1f";
    EXPECT_THROW(render_template(header, extra, "dc.sp"), Error);
}

TEST(Deck, UnclosedBracesThrow)
{
    EXPECT_THROW(render_template("* {{cell}} at {{corner\n", fields, "dc.sp"), Error);
    EXPECT_THROW(render_template("* {{cell} at\n", {{"cell", "x"}}, "dc.sp"), Error);
}

TEST(Deck, ShippedTemplatesNeedTheirFields)
{
    for (const char* name : {"dc", "tran"}) {
        std::string text = deck_template(name);
        EXPECT_EQ(text.rfind("* unripple", 0), 0u) << name;
        EXPECT_THROW(render_template(text, {}, name), Error) << name;
    }
    EXPECT_THROW(deck_template("no_such_deck"), Error);
}
