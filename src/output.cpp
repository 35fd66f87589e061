#include "output.h"

#include <fstream>

namespace output {

namespace fs = std::filesystem;

void Files::add(const fs::path& target, const std::string& text) {
    fs::path temporary = reserve(target);
    std::ofstream file(temporary, std::ios::binary | std::ios::trunc);
    if (!file) throw Error("cannot write " + target.string());
    file << text;
    file.close();
    if (!file) throw Error("cannot write " + target.string());
}

fs::path Files::reserve(const fs::path& target) {
    std::error_code error;
    if (fs::exists(target, error) && !fs::is_regular_file(target, error)) {
        throw Error("cannot replace " + target.string() + ", which is not a file");
    }
    fs::path temporary = target.parent_path() / ("." + target.filename().string() + ".part");
    if (fs::exists(temporary, error) && !fs::is_regular_file(temporary, error)) {
        throw Error(temporary.string() + " is in the way");
    }
    pending_.push_back({temporary, target});
    return temporary;
}

void Files::commit() {
    for (const auto& [temporary, target] : pending_) {
        std::error_code error;
        fs::rename(temporary, target, error);
        if (error) throw Error("cannot write " + target.string() + ": " + error.message());
    }
    pending_.clear();
}

Files::~Files() {
    std::error_code ignored;
    for (const auto& [temporary, target] : pending_) {
        if (fs::is_regular_file(temporary, ignored)) fs::remove(temporary, ignored);
    }
}

}  // namespace output
