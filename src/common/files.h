#pragma once

#include <string>
#include <vector>

namespace unripple {

std::string read_file(const std::string& path);
bool file_exists(const std::string& path);

// written to a temporary name beside the target and renamed, so a reader never sees half a file
void write_atomic(const std::string& path, const std::string& text);

// Every file of one run is written to a hidden name beside its target, keeping its extension,
// and renamed only once all of them are made, so a failure leaves each earlier file as it was.
// Files not renamed are removed with the object. Messages name the targets, never the
// temporary names.
class StagedFiles {
public:
    StagedFiles() = default;
    StagedFiles(const StagedFiles&) = delete;
    StagedFiles& operator=(const StagedFiles&) = delete;
    ~StagedFiles();

    // each returns the target's temporary name; stage alone is for a file that another program writes
    std::string stage(const std::string& path);
    std::string write(const std::string& path, const std::string& text);
    void rename_all();

private:
    struct Staged {
        std::string temporary, target;
        bool renamed = false;
    };
    std::vector<Staged> files_;
};

struct PathRole {
    std::string path;
    std::string role;
};

// The files a command writes, checked before it reads or runs anything. Each must be a file (or
// not exist yet) in a folder that can be written, no two may be one file, and none may be one of
// the command's inputs, links resolved. Empty paths are skipped.
void check_outputs(const std::vector<PathRole>& outputs, const std::vector<PathRole>& inputs = {});
void check_output_file(const std::string& path, const std::string& role);
// a folder that is written into: it, or the nearest part of its path that exists, is a writable folder
void check_output_folder(const std::string& path, const std::string& role);

// An exclusive lock on a folder for the life of the object, held through a file in it. A second
// holder, in this process or another, is refused with an Error that names the folder and the
// process that holds it. The lock goes with the process, so a killed run leaves none behind.
class FolderLock {
public:
    FolderLock(const std::string& folder, const std::string& holder);
    ~FolderLock();
    FolderLock(const FolderLock&) = delete;
    FolderLock& operator=(const FolderLock&) = delete;

private:
    int descriptor_ = -1;
};

std::string sha256_hex(const std::string& data);
std::string sha256_file(const std::string& path);

std::vector<std::string> split_lines(const std::string& text);

// The lines of a list that a user writes. A UTF-8 byte-order mark at the start is dropped, as
// editors on Windows write one. A mark anywhere else throws naming the file and line, and a
// UTF-16 mark throws naming the file.
std::vector<std::string> list_lines(const std::string& path);

// the lines of a list with # comments cut, trimmed, and blank ones left out, each with its number
std::vector<std::pair<int, std::string>> content_lines(const std::string& path);
std::string trim(const std::string& text);
std::vector<std::string> split_words(const std::string& text);
std::string lower(std::string text);

// the source folder's commit as git describe gives it (12 digits, -dirty with changes), or "unknown"
std::string source_commit();

// numbers written with SPICE suffixes (10p, 1.5n, 20f, 1meg)
double parse_spice_number(const std::string& text);
// shortest text that reads back to the same double
std::string format_number(double value);
// a fixed count of decimals, for tables and views
std::string fixed_number(double value, int decimals);

}
