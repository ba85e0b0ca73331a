// Cell sizes from LEF
#pragma once

#include <string>

namespace zulu {

// Area in square micrometres from the MACRO's SIZE
double lef_area(const std::string& lef_text, const std::string& cell, const std::string& source);

}  // namespace zulu
