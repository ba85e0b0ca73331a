// Measurement files
#pragma once

#include <string>
#include <vector>

#include "core/types.h"

namespace zulu {

// CSV with one row a run; the header names the thresholds
std::string write_measurements(const std::vector<double>& thresholds, const std::vector<Measurement>& rows);
std::vector<Measurement> read_measurements(const std::string& text, const std::vector<double>& thresholds,
                                           const std::string& source);

}  // namespace zulu
