// ovchar: writes the ngspice decks of the ovadder benches from their templates.
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "fill.h"
#include "truth.h"
#include "walk.h"

namespace fs = std::filesystem;

namespace {

const char* usage =
    "usage: ovchar truth --cell CELL --core-s [!]NET --core-co [!]NET --template FILE --out FILE\n"
    "       ovchar walk";

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::string read(const fs::path& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw Failure("cannot read " + path.string());
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// written beside the target and renamed, so a failed run leaves no half deck
void write(const fs::path& path, const std::string& text) {
    fs::path part = path.parent_path() / ("." + path.filename().string() + ".part");
    {
        std::ofstream file(part, std::ios::binary | std::ios::trunc);
        if (!file) throw Failure("cannot write " + path.string());
        file << text;
        file.close();
        if (!file) throw Failure("cannot write " + path.string());
    }
    std::error_code error;
    fs::rename(part, path, error);
    if (error) {
        fs::remove(part, error);
        throw Failure("cannot write " + path.string());
    }
}

int truth_deck(const std::vector<std::string>& args) {
    truth::Bench bench;
    std::string template_file, out, core_s, core_co;
    for (size_t i = 0; i < args.size(); ++i) {
        if (i + 1 >= args.size() || args[i + 1].empty()) throw Failure(args[i] + " needs a value");
        const std::string& value = args[++i];
        if (args[i - 1] == "--cell") bench.cell = value;
        else if (args[i - 1] == "--core-s") core_s = value;
        else if (args[i - 1] == "--core-co") core_co = value;
        else if (args[i - 1] == "--template") template_file = value;
        else if (args[i - 1] == "--out") out = value;
        else throw Failure("unknown option '" + args[i - 1] + "'");
    }
    if (bench.cell.empty() || core_s.empty() || core_co.empty() || template_file.empty() || out.empty()) {
        throw Failure(std::string("truth needs every option; ") + usage);
    }
    try {
        bench.core_s = truth::parse_core_node(core_s);
        bench.core_co = truth::parse_core_node(core_co);
    } catch (const std::invalid_argument& error) {
        throw Failure(error.what());
    }

    std::string deck;
    try {
        deck = fill::apply(read(template_file), truth::values(bench));
    } catch (const std::runtime_error& error) {
        throw Failure(template_file + ": " + error.what());
    }
    write(out, deck);
    return 0;
}

int print_walk() {
    for (int state : walk::every_pair(8)) std::printf("%d\n", state);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.empty()) throw Failure(usage);
        std::string command = args[0];
        args.erase(args.begin());
        if (command == "truth") return truth_deck(args);
        if (command == "walk" && args.empty()) return print_walk();
        if (command == "--help" || command == "-h") {
            std::printf("%s\n", usage);
            return 0;
        }
        throw Failure("unknown command '" + command + "'; " + usage);
    } catch (const Failure& failure) {
        std::fprintf(stderr, "ovchar: %s\n", failure.what());
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "ovchar: internal error: %s\n", error.what());
        return 3;
    }
}
