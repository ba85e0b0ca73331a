// zulu command line
#include <CLI/CLI.hpp>

#include <cstdlib>
#include <iostream>

#include "core/types.h"
#include "flow/flow.h"

namespace {

// Accept SI numbers and SPICE suffixes (10p, 5f, 1.5n)
double quantity(const std::string& text) {
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (end == text.c_str()) throw zulu::Error("bad number '" + text + "'");
  std::string suffix(end);
  double scale = 1;
  if (suffix == "f") scale = 1e-15;
  else if (suffix == "p") scale = 1e-12;
  else if (suffix == "n") scale = 1e-9;
  else if (suffix == "u") scale = 1e-6;
  else if (!suffix.empty()) throw zulu::Error("bad unit suffix in '" + text + "'");
  return value * scale;
}

void common(CLI::App* command, zulu::FlowOptions& options) {
  command->add_option("--cell", options.cells, "cells (full kit names)");
  command->add_option("--corner", options.corner, "corner of the kit Liberty");
  command->add_option("--variant", options.variant, "netlist variant: plain");
  command->add_option("--kit", options.kit, "process kit under PDK_ROOT");
  command->add_option("--pdk-root", options.pdk_root, "default: $PDK_ROOT");
  command->add_option("--build", options.build, "build folder");
  command->add_option("--jobs", options.jobs, "ngspice workers (default: one a core)");
  command->add_option("--seed", options.seed, "held-out draw");
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"zulu-crossings: TCP models, Liberty and delays for sky130_fd_sc_hd cells"};
  app.require_subcommand(1);
  zulu::FlowOptions options;
  if (const char* root = std::getenv("ZULU_ROOT")) options.project_root = root;

  auto* characterise = app.add_subcommand("characterise", "characterise cells and write the Liberty");
  common(characterise, options);

  std::string arc, transition, load;
  auto* query = app.add_subcommand("query", "TCPs of one arc at one point inside its validity region");
  common(query, options);
  query->add_option("--arc", arc, "arc, e.g. A-Y-fall")->required();
  query->add_option("--transition", transition, "input transition (s, or 10p)")->required();
  query->add_option("--load", load, "load (F, or 5f)")->required();

  std::string spice_header, netlist;
  double temperature = 25;
  auto* heldout = app.add_subcommand("heldout", "rerun the held-out points and print worst ratio and coverage");
  common(heldout, options);
  heldout->add_option("--spice-header", spice_header, "model lines to include (SIGNOFF_HEADER)");
  heldout->add_option("--netlist", netlist, "cell netlist (SIGNOFF_NETLIST)");
  heldout->add_option("--temperature", temperature, ".temp of the runs (SIGNOFF_TEMP)");

  CLI11_PARSE(app, argc, argv);
  try {
    if (characterise->parsed()) return zulu::characterise(options);
    if (query->parsed()) {
      if (options.cells.size() != 1) throw zulu::Error("query takes one --cell");
      return zulu::query(options, options.cells.front(), arc, {quantity(transition), quantity(load)});
    }
    if (heldout->parsed()) return zulu::heldout(options, spice_header, netlist, temperature);
  } catch (const zulu::Error& error) {
    std::cerr << "zulu: " << error.what() << "\n";
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "zulu: internal error: " << error.what() << "\n";
    return 2;
  }
  return 2;
}
