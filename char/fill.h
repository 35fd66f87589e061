// Deck templates: text with @NAME@ placeholders.
#pragma once

#include <map>
#include <string>

namespace fill {

// Replaces every @NAME@ by its value. Throws if the text names a placeholder that has no
// value, if a value is never used, or if an @ is left unpaired.
std::string apply(const std::string& text, const std::map<std::string, std::string>& values);

}  // namespace fill
