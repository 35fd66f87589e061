#include "cells.h"

namespace cells {

const std::vector<std::pair<std::string, Builder>>& registry() {
    static const std::vector<std::pair<std::string, Builder>> list{
        {"ov_tap_1", tap_1},
        {"ov_fill_1", fill_1},
        {"ov_fill_2", fill_2},
        {"ov_inv_1", inv_1},
        {"ov_buf_1", buf_1},
        {"ov_tie_1", tie_1},
        {"ov_fa_mirror_1", fa_mirror_1},
        {"ov_fa_xor8_1", fa_xor8_1},
        {"ov_fa_xnor8_1", fa_xnor8_1},
    };
    return list;
}

}  // namespace cells
