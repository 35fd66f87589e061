#include "cells.h"

namespace cells {

View fill_1() {
    View view;
    view.cell = std::make_unique<geom::Cell>("ov_fill_1");
    row_frame(view, 1);
    return view;
}

View fill_2() {
    View view;
    view.cell = std::make_unique<geom::Cell>("ov_fill_2");
    row_frame(view, 2);
    return view;
}

}  // namespace cells
