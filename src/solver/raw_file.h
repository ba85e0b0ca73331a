// ngspice raw files
#pragma once

#include <string>
#include <vector>

namespace zulu::solver {

// One plot of a binary raw file with real data
struct RawPlot {
  std::string name;
  std::vector<std::string> variables;         // lower case; a device parameter loses its v( ) or i( ) wrapper
  std::vector<std::vector<double>> columns;  // one a variable
  size_t points = 0;

  // Throws Error when the plot has no such variable
  const std::vector<double>& column(const std::string& variable) const;
};

// Every plot of the file, in order. Throws Error on a short or garbled file.
std::vector<RawPlot> read_raw(const std::string& path);

}  // namespace zulu::solver
