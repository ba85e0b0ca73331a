// Run options
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace zulu {

struct FlowOptions {
  std::vector<std::string> cells{"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand2_8",
                                 "sky130_fd_sc_hd__nor2_4", "sky130_fd_sc_hd__a21oi_2"};
  std::string corner = "tt_025C_1v80";
  std::string variant = "plain";
  std::string kit = "sky130A";
  std::string library = "sky130_fd_sc_hd";
  std::string pdk_root;      // $PDK_ROOT
  std::string project_root;  // holds decks/
  std::string build = "build";
  int jobs = 0;              // 0: one a core, refused by check_options
  std::uint32_t seed = 1;
};

// Refuse what the command line got wrong before any work starts, and keep
// each cell once in first-seen order
void check_options(FlowOptions& options);
void check_arc_name(const std::string& arc);

// SI number with an optional suffix f, p, n or u, finite and above zero
double parse_quantity(const std::string& text, const std::string& what);

}  // namespace zulu
