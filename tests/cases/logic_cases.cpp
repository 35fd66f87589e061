// logic_cases FUNCTION NAME=0|1 ...: the function's value, or why it can't be read
#include <cstdio>
#include <map>
#include <string>

#include "logic.h"

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fprintf(stderr, "usage: logic_cases FUNCTION NAME=0|1 ...\n");
        return 2;
    }
    std::map<std::string, bool> inputs;
    for (int k = 2; k < argc; ++k) {
        std::string pair = argv[k];
        size_t equals = pair.find('=');
        if (equals == std::string::npos || (pair.substr(equals + 1) != "0" && pair.substr(equals + 1) != "1")) {
            std::fprintf(stderr, "input '%s' not understood\n", pair.c_str());
            return 2;
        }
        inputs[pair.substr(0, equals)] = pair.substr(equals + 1) == "1";
    }

    try {
        std::printf("%d\n", logic::evaluate(argv[1], inputs) ? 1 : 0);
    } catch (const logic::Error& error) {
        std::printf("refused: %s\n", error.what());
    }
    return 0;
}
