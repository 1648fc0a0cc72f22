#include "sim_test_support.h"

#include "char/characterise.h"
#include "char/scaling.h"
#include "checks/energy_check.h"
#include "checks/scaling_check.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/liberty_parse.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <functional>

using namespace unripple;
using unripple_test::CommandResult;
using unripple_test::TempFolder;
using unripple_test::text_lines;

namespace {

const std::string bom = "\xEF\xBB\xBF";
const std::string inv8 = "sky130_fd_sc_hd__inv_8";
const std::string buf1 = "sky130_fd_sc_hd__buf_1";

// the message of the error that reading throws, or an empty string when it reads
std::string error_of(const std::function<void()>& read)
{
    try {
        read();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

// Each reader is given its list as written, led by a byte-order mark, and with a mark on its
// second line, in the middle of its first line and twice at its start.
struct Lists {
    TempFolder folder;
    std::string plain, led, second, inside, twice;

    Lists(const std::string& first_line, const std::string& rest)
        : plain(folder / "plain.txt"), led(folder / "led.txt"), second(folder / "second.txt"),
          inside(folder / "inside.txt"), twice(folder / "twice.txt")
    {
        write_atomic(plain, first_line + "\n" + rest);
        write_atomic(led, bom + first_line + "\n" + rest);
        write_atomic(second, first_line + "\n" + bom + rest);
        size_t middle = first_line.size() / 2;
        write_atomic(inside, first_line.substr(0, middle) + bom + first_line.substr(middle) + "\n" + rest);
        write_atomic(twice, bom + bom + first_line + "\n" + rest);
    }

    // every misplaced mark is an error naming the file and the line
    void expect_misplaced_refused(const std::function<void(const std::string&)>& read) const
    {
        for (const auto& [path, line] : {std::pair{second, 2}, std::pair{inside, 1}, std::pair{twice, 1}}) {
            SCOPED_TRACE(path);
            std::string message = error_of([&, path = path] { read(path); });
            EXPECT_EQ(message.rfind(path + ":" + std::to_string(line) + ": byte-order mark", 0), 0u) << message;
        }
    }
};

std::vector<std::pair<int, std::string>> lines_of(const std::string& path)
{
    return content_lines(path);
}

}

TEST(ListFiles, ByteOrderMarkAtTheStartIsSkipped)
{
    Lists lists("# first line", "a\n\nb # note\n");
    EXPECT_EQ(list_lines(lists.led), list_lines(lists.plain));
    EXPECT_EQ(list_lines(lists.led).front(), "# first line");
    EXPECT_EQ(lines_of(lists.led), (std::vector<std::pair<int, std::string>>{{2, "a"}, {4, "b"}}));
    lists.expect_misplaced_refused([](const std::string& path) { list_lines(path); });
    lists.expect_misplaced_refused([](const std::string& path) { content_lines(path); });

    // a mark alone is an empty list
    write_atomic(lists.folder / "mark_only.txt", bom);
    EXPECT_TRUE(list_lines(lists.folder / "mark_only.txt").empty());
}

TEST(ListFiles, Utf16ListIsRefusedNamingTheFile)
{
    TempFolder folder;
    for (const std::string& mark : {std::string("\xFF\xFE"), std::string("\xFE\xFF")}) {
        write_atomic(folder / "cells.txt", mark + std::string("s\0k\0y\0\n\0", 8));
        std::string message = error_of([&] { read_cell_list(folder / "cells.txt"); });
        EXPECT_EQ(message.rfind(folder / "cells.txt is UTF-16 text", 0), 0u) << message;
    }
}

TEST(ListFiles, CellListLedByAByteOrderMarkReadsAsWithout)
{
    Lists lists(buf1, "# the release\n" + inv8 + "\n");
    EXPECT_EQ(read_cell_list(lists.led), (std::vector<std::string>{buf1, inv8}));
    EXPECT_EQ(read_cell_list(lists.led), read_cell_list(lists.plain));
    lists.expect_misplaced_refused([](const std::string& path) { read_cell_list(path); });

    // a mark before a comment on the first line
    Lists commented("# cells", buf1 + "\n");
    EXPECT_EQ(read_cell_list(commented.led), std::vector<std::string>{buf1});
}

TEST(ListFiles, CarriageReturnsAloneEndLinesAsNewlinesDo)
{
    TempFolder folder;
    const std::string text = "# the release\n" + buf1 + "\n" + inv8 + "\n";
    std::string mac = text, windows;
    std::replace(mac.begin(), mac.end(), '\n', '\r');
    for (char c : text)
        windows += c == '\n' ? std::string("\r\n") : std::string(1, c);
    write_atomic(folder / "unix.txt", text);
    write_atomic(folder / "mac.txt", mac);
    write_atomic(folder / "windows.txt", windows);
    write_atomic(folder / "mixed.txt", "# the release\r" + buf1 + "\r\n" + inv8 + "\n");

    for (const char* name : {"mac.txt", "windows.txt", "mixed.txt"}) {
        SCOPED_TRACE(name);
        EXPECT_EQ(list_lines(folder / name), list_lines(folder / "unix.txt"));
        EXPECT_EQ(read_cell_list(folder / name), (std::vector<std::string>{buf1, inv8}));
    }

    // a bad cell on a line of its own is named without the carriage returns
    write_atomic(folder / "bad.txt", buf1 + "\rsky130_fd_sc_hd__nokit_1\r");
    CommandResult result = unripple_test::run_unripple({"extract", "--cells", folder / "bad.txt", "--build",
                                                        folder / "build"},
                                                       folder.path());
    std::string line = unripple_test::one_line_error(result);
    EXPECT_EQ(line.find('\r'), std::string::npos);
    EXPECT_NE(line.find("sky130_fd_sc_hd__nokit_1"), std::string::npos) << line;
}

TEST(ListFiles, UnseenTransitionsLedByAByteOrderMarkReadAsWithout)
{
    const std::vector<double> index = {0.01e-9, 0.0231e-9, 0.0531e-9, 0.2823e-9, 1.5e-9};
    Lists lists("0.0231", "# slow\n1.5\n");
    std::vector<double> unseen = read_unseen_transitions(lists.led, index);
    EXPECT_EQ(unseen, (std::vector<double>{0.0231e-9, 1.5e-9}));
    EXPECT_EQ(unseen, read_unseen_transitions(lists.plain, index));
    lists.expect_misplaced_refused([&](const std::string& path) { read_unseen_transitions(path, index); });
}

// The points file skips the lines of other cells, so a first line spoilt by the mark would lose
// its point without a word. It must read as the file without the mark.
TEST(ListFiles, EnergyPointsLedByAByteOrderMarkKeepTheirFirstPoint)
{
    LibGroup library = parse_liberty_file_cells("lib/unripple_tt.lib", {inv8});
    const LibGroup* cell = library.child("cell", inv8);
    ASSERT_NE(cell, nullptr);
    Lists lists(inv8 + " 0.017 0.0011", buf1 + " 0.09 0.016\n" + inv8 + " 1.2 0.5\n");
    std::vector<UnseenPoint> led = read_unseen_points(lists.led, *cell);
    std::vector<UnseenPoint> plain = read_unseen_points(lists.plain, *cell);
    ASSERT_EQ(led.size(), 2u);
    ASSERT_EQ(plain.size(), 2u);
    for (size_t k = 0; k < led.size(); ++k) {
        EXPECT_EQ(led[k].transition, plain[k].transition);
        EXPECT_EQ(led[k].loads, plain[k].loads);
    }
    EXPECT_EQ(led[0].transition, 0.017);
    EXPECT_EQ(led[0].where, lists.led + ":1");
    lists.expect_misplaced_refused([&](const std::string& path) { read_unseen_points(path, *cell); });
}

TEST(ListFiles, PendingListLedByAByteOrderMarkKeepsItsFirstKey)
{
    Lists lists("plan:ro   not built", "# rows\nmacro:x/A_rise/present  left out: slope -0.1\n");
    std::set<std::string> keys = pending_keys(lists.led);
    EXPECT_EQ(keys, (std::set<std::string>{"plan:ro", "macro:x/A_rise/present"}));
    EXPECT_EQ(keys, pending_keys(lists.plain));
    lists.expect_misplaced_refused([](const std::string& path) { pending_keys(path); });
}

// the commands read their lists through the same reader
TEST(ListFiles, CommandsTakeABomLedListAndRefuseAMisplacedMark)
{
    TempFolder folder;
    write_atomic(folder / "led.txt", bom + inv8 + "\n");
    write_atomic(folder / "second.txt", inv8 + "\n" + bom + buf1 + "\n");
    write_atomic(folder / "cache", "a file\n");

    // the cell is found in the kit, so char goes on to its cache, which is a file
    CommandResult led = unripple_test::run_unripple(
        {"char", "--cells", folder / "led.txt", "--build", folder / "build", "--cache", folder / "cache"}, folder.path());
    EXPECT_EQ(led.status, 2) << led.err;
    ASSERT_EQ(text_lines(led.err).size(), 1u) << led.err;
    EXPECT_NE(led.err.find("cache folder " + folder / "cache" + " is a file"), std::string::npos) << led.err;

    const std::vector<std::vector<std::string>> commands = {
        {"char", "--cells", folder / "second.txt", "--build", folder / "build", "--cache", folder / "cache"},
        {"lib", "--build", folder / "build", "--cells", folder / "second.txt", "-o", folder / "lib/out.lib"},
        {"lib", "--build", folder / "build", "--cells", folder / "led.txt", "--release", folder / "second.txt", "-o",
         folder / "lib/out.lib"},
        {"extract", "--cells", folder / "second.txt", "--build", folder / "build"}};
    for (const std::vector<std::string>& arguments : commands) {
        SCOPED_TRACE(arguments[0] + " " + arguments[arguments.size() - 2]);
        CommandResult result = unripple_test::run_unripple(arguments, folder.path());
        EXPECT_EQ(result.status, 2) << result.err;
        ASSERT_EQ(text_lines(result.err).size(), 1u) << result.err;
        EXPECT_NE(result.err.find(folder / "second.txt:2: byte-order mark"), std::string::npos) << result.err;
        EXPECT_FALSE(std::filesystem::exists(folder / "lib"));
    }
}
