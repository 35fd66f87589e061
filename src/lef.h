// LEF abstracts from the generated geometry.
#pragma once

#include <string>

#include "cells/cells.h"

namespace lef {

std::string site();
std::string macro(const cells::View& view);

}  // namespace lef
