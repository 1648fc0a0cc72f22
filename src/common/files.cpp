#include "common/files.h"
#include "common/error.h"

#include "source_dir.h"

#include <openssl/evp.h>

#include <array>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <thread>
#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

namespace fs = std::filesystem;

namespace unripple {

std::string read_file(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error("missing file: " + path);
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad())
        throw Error("cannot read " + path);
    return text.str();
}

bool file_exists(const std::string& path)
{
    std::error_code error;
    return fs::is_regular_file(path, error);
}

namespace {

void make_parent_folder(const fs::path& target)
{
    std::error_code error;
    if (target.has_parent_path()) {
        fs::create_directories(target.parent_path(), error);
        if (error)
            throw Error("cannot write " + target.string() + ": " + error.message());
    }
}

}

void write_atomic(const std::string& path, const std::string& text)
{
    fs::path target(path);
    make_parent_folder(target);
    std::error_code error;
    if (fs::is_directory(target, error))
        throw Error("cannot write " + path + ", because it is a folder");

    // messages name the target, never the temporary file
    std::ostringstream suffix;
    suffix << ::getpid() << "." << std::this_thread::get_id();
    std::string temporary = path + ".tmp." + suffix.str();
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (!out)
            throw Error("cannot write " + path + ": " + std::strerror(errno));
        out << text;
        out.flush();
        if (!out) {
            out.close();
            fs::remove(temporary, error);
            throw Error("cannot write " + path);
        }
    }
    fs::rename(temporary, target, error);
    if (error) {
        std::error_code ignored;
        fs::remove(temporary, ignored);
        throw Error("cannot write " + path + ": " + error.message());
    }
}

StagedFiles::~StagedFiles()
{
    for (const Staged& file : files_)
        if (!file.renamed) {
            std::error_code ignored;
            fs::remove(file.temporary, ignored);
        }
}

std::string StagedFiles::stage(const std::string& path)
{
    fs::path target(path);
    make_parent_folder(target);
    std::string name = "." + target.stem().string() + ".unripple." + std::to_string(::getpid()) +
                       target.extension().string();
    files_.push_back({(target.parent_path() / name).string(), path});
    return files_.back().temporary;
}

std::string StagedFiles::write(const std::string& path, const std::string& text)
{
    std::string temporary = stage(path);
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    if (!out)
        throw Error("cannot write " + path + ": " + std::strerror(errno));
    out << text;
    out.close();
    if (!out)
        throw Error("cannot write " + path + ": " + std::strerror(errno));
    return temporary;
}

void StagedFiles::rename_all()
{
    for (Staged& file : files_) {
        std::error_code error;
        fs::rename(file.temporary, file.target, error);
        if (error)
            throw Error("cannot write " + file.target + ": " + error.message());
        file.renamed = true;
    }
}

namespace {

// the nearest folder of a path that exists must be a folder that can be written
void check_folder(const fs::path& folder, const std::string& target)
{
    std::error_code error;
    fs::path at = fs::absolute(folder.empty() ? fs::path(".") : folder);
    while (!fs::exists(at, error) && at.has_relative_path())
        at = at.parent_path();
    if (!fs::is_directory(at, error))
        throw Error("cannot write " + target + ", because " + at.string() + " is not a folder");
    if (::access(at.c_str(), W_OK) != 0)
        throw Error("cannot write " + target + ", because " + at.string() + " is not writable");
}

bool same_file(const std::string& first, const std::string& second)
{
    std::error_code error;
    if (fs::exists(first, error) && fs::exists(second, error))
        return fs::equivalent(first, second, error);
    return fs::weakly_canonical(fs::absolute(first), error) == fs::weakly_canonical(fs::absolute(second), error);
}

}

void check_output_file(const std::string& path, const std::string& role)
{
    fs::path target(path);
    std::error_code error;
    if (path.empty())
        throw Error("the " + role + " path is empty");
    if (!target.has_filename() || fs::is_directory(target, error))
        throw Error("the " + role + " path " + path + " names a folder; give the file to write");
    if (fs::exists(target, error) && !fs::is_regular_file(target, error))
        throw Error("the " + role + " path " + path + " exists and is not a file");
    check_folder(target.parent_path(), path);
}

void check_output_folder(const std::string& path, const std::string& role)
{
    std::error_code error;
    if (fs::exists(path, error) && !fs::is_directory(path, error))
        throw Error("the " + role + " " + path + " is taken by a file");
    check_folder(path, path);
}

void check_outputs(const std::vector<PathRole>& outputs, const std::vector<PathRole>& inputs)
{
    for (size_t i = 0; i < outputs.size(); ++i) {
        const PathRole& output = outputs[i];
        if (output.path.empty())
            continue;
        for (const PathRole& input : inputs)
            if (!input.path.empty() && same_file(output.path, input.path))
                throw Error("the " + output.role + " " + output.path + " is the " + input.role +
                            (input.path == output.path ? "" : " " + input.path) +
                            " that the command reads; give it another path");
        for (size_t j = 0; j < i; ++j)
            if (!outputs[j].path.empty() && same_file(output.path, outputs[j].path))
                throw Error(output.path + " is named as the " + outputs[j].role + " and as the " + output.role +
                            "; each needs its own file");
        check_output_file(output.path, output.role);
    }
}

static std::string hex(const unsigned char* data, unsigned size)
{
    std::ostringstream text;
    for (unsigned i = 0; i < size; ++i)
        text << std::hex << std::setw(2) << std::setfill('0') << int(data[i]);
    return text.str();
}

FolderLock::FolderLock(const std::string& folder, const std::string& holder)
{
    fs::create_directories(folder);
    std::string path = folder + "/.lock";
    descriptor_ = ::open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
    if (descriptor_ < 0)
        throw Error("cannot open " + path + ": " + std::strerror(errno));
    if (::flock(descriptor_, LOCK_EX | LOCK_NB) != 0) {
        int error = errno;
        std::string owner = trim(read_file(path));
        ::close(descriptor_);
        descriptor_ = -1;
        if (error == EWOULDBLOCK)
            throw Error(folder + " is in use by " + (owner.empty() ? "another run" : owner) +
                        "; wait for it to end or use another build folder");
        throw Error("cannot lock " + path + ": " + std::strerror(error));
    }
    std::string text = holder + " (pid " + std::to_string(::getpid()) + ")\n";
    if (::ftruncate(descriptor_, 0) != 0 || ::pwrite(descriptor_, text.data(), text.size(), 0) != ssize_t(text.size())) {
        int error = errno;
        ::close(descriptor_);
        descriptor_ = -1;
        throw Error("cannot write " + path + ": " + std::strerror(error));
    }
}

FolderLock::~FolderLock()
{
    if (descriptor_ >= 0)
        ::close(descriptor_);
}

std::string sha256_hex(const std::string& data)
{
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned size = 0;
    if (!EVP_Digest(data.data(), data.size(), digest, &size, EVP_sha256(), nullptr))
        throw Error("SHA-256 failed");
    return hex(digest, size);
}

std::string sha256_file(const std::string& path)
{
    return sha256_hex(read_file(path));
}

std::vector<std::string> split_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::string line;
    std::istringstream in(text);
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

std::vector<std::string> list_lines(const std::string& path)
{
    static const std::string byte_order_mark = "\xEF\xBB\xBF";
    std::string text = read_file(path);
    if (text.compare(0, 2, "\xFF\xFE") == 0 || text.compare(0, 2, "\xFE\xFF") == 0)
        throw Error(path + " is UTF-16 text, and lists are read as UTF-8");
    if (text.compare(0, byte_order_mark.size(), byte_order_mark) == 0)
        text.erase(0, byte_order_mark.size());

    // a carriage return alone ends a line too, as in lists saved with classic Mac line ends
    for (size_t at = text.find('\r'); at != std::string::npos; at = text.find('\r', at + 1))
        if (at + 1 == text.size() || text[at + 1] != '\n')
            text[at] = '\n';
    std::vector<std::string> lines = split_lines(text);
    for (size_t i = 0; i < lines.size(); ++i)
        if (lines[i].find(byte_order_mark) != std::string::npos)
            throw Error(path + ":" + std::to_string(i + 1) +
                        ": byte-order mark (EF BB BF) after the start of the file");
    return lines;
}

std::vector<std::pair<int, std::string>> content_lines(const std::string& path)
{
    std::vector<std::pair<int, std::string>> lines;
    int number = 0;
    for (const std::string& raw : list_lines(path)) {
        ++number;
        std::string line = trim(raw.substr(0, raw.find('#')));
        if (!line.empty())
            lines.push_back({number, line});
    }
    return lines;
}

std::string trim(const std::string& text)
{
    size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    size_t last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> split_words(const std::string& text)
{
    std::vector<std::string> words;
    std::istringstream in(text);
    std::string word;
    while (in >> word)
        words.push_back(word);
    return words;
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = char(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

double parse_spice_number(const std::string& text)
{
    std::string t = lower(trim(text));
    if (t.empty())
        throw Error("empty number");
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(t.c_str(), &end);
    if (end == t.c_str() || errno == ERANGE || !std::isfinite(value))
        throw Error("not a number: '" + text + "'");
    std::string suffix(end);
    static const std::pair<const char*, double> scales[] = {
        {"meg", 1e6}, {"mil", 25.4e-6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
        {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
    if (suffix.empty())
        return value;
    for (const auto& [name, scale] : scales) {
        size_t n = std::strlen(name);
        if (suffix.compare(0, n, name) == 0) {
            // a unit may follow the scale (10pf, 1ns); anything else is garbled
            for (size_t i = n; i < suffix.size(); ++i)
                if (!std::isalpha(static_cast<unsigned char>(suffix[i])))
                    throw Error("not a number: '" + text + "'");
            return value * scale;
        }
    }
    for (char c : suffix)
        if (!std::isalpha(static_cast<unsigned char>(c)))
            throw Error("not a number: '" + text + "'");
    return value;
}

std::string format_number(double value)
{
    char buffer[64];
    for (int precision = 6; precision <= 17; ++precision) {
        std::snprintf(buffer, sizeof buffer, "%.*g", precision, value);
        if (std::strtod(buffer, nullptr) == value)
            break;
    }
    return buffer;
}

std::string source_commit()
{
    FILE* pipe = popen("git -C '" UNRIPPLE_SOURCE_DIR "' describe --always --dirty --abbrev=12 2>/dev/null", "r");
    if (!pipe)
        return "unknown";
    std::array<char, 128> buffer{};
    std::string text;
    while (fgets(buffer.data(), int(buffer.size()), pipe))
        text += buffer.data();
    int status = pclose(pipe);
    text = trim(text);
    return status != 0 || text.empty() ? "unknown" : text;
}

std::string fixed_number(double value, int decimals)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    return text;
}

}
