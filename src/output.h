// Output files that appear whole or not at all.
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace output {

// a file that cannot be written or replaced
struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Writes into hidden temporaries beside the targets; commit() renames them all at the end, after
// every target has been found replaceable, so a failure before commit() leaves the folder as it
// was. A rename that fails inside commit() leaves the earlier targets replaced.
class Files {
public:
    Files() = default;
    Files(const Files&) = delete;
    Files& operator=(const Files&) = delete;
    ~Files();

    void add(const std::filesystem::path& target, const std::string& text);

    // the temporary that a writer of its own fills for the target
    std::filesystem::path reserve(const std::filesystem::path& target);

    void commit();

private:
    std::vector<std::pair<std::filesystem::path, std::filesystem::path>> pending_;
};

}  // namespace output
