// zulu command line
#include <CLI/CLI.hpp>

#include <cstdlib>
#include <iostream>
#include <string>
#include <vector>

#include "core/types.h"
#include "flow/flow.h"
#include "flow/options.h"
#include "spice/ngspice.h"

namespace {

// Add the corner and where to find it
void corner_options(CLI::App* command, zulu::FlowOptions& options) {
  command->add_option("--corner", options.corner, "corner of the kit Liberty")->capture_default_str();
  command->add_option("--variant", options.variant, "netlist variant (only plain is built)")->capture_default_str();
  command->add_option("--kit", options.kit, "process kit under the PDK root")->capture_default_str();
  command->add_option("--pdk-root", options.pdk_root, "folder that holds the kit")->default_str("$PDK_ROOT");
  command->add_option("--build", options.build, "build folder")->capture_default_str();
}

// Add the cells, the corner and the workers
void cell_options(CLI::App* command, zulu::FlowOptions& options, const std::string& workers) {
  std::string cells;
  for (const auto& cell : options.cells) cells += (cells.empty() ? "" : " ") + cell;
  command->add_option("--cell", options.cells, "full cell name, repeatable")->default_str(cells);
  corner_options(command, options);
  command->add_option("--jobs", options.jobs, workers + ", one a core by default")->capture_default_str();
}

// Add the options of the commands that run ngspice
void run_options(CLI::App* command, zulu::FlowOptions& options) {
  cell_options(command, options, "ngspice workers");
  command->add_option("--seed", options.seed, "held-out draw")->capture_default_str();
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"zulu-crossings: TCP models, Liberty and delays for sky130_fd_sc_hd cells"};
  app.require_subcommand(1);
  zulu::FlowOptions options;
  options.jobs = zulu::default_workers();
  if (const char* root = std::getenv("ZULU_ROOT")) options.project_root = root;

  auto* characterise = app.add_subcommand("characterise", "characterise cells and write the Liberty");
  run_options(characterise, options);

  auto* refit = app.add_subcommand("refit", "refit the models of the last good run on its own fit runs");
  cell_options(refit, options, "fits side by side");

  auto* laws = app.add_subcommand(
      "laws", "fit the device law of every device kind to an ngspice sweep and print each role of every arc");
  cell_options(laws, options, "ngspice workers");

  std::string cell = options.cells.front();
  std::string arc, transition, load;
  auto* query = app.add_subcommand("query", "TCPs of one arc at one point inside its validity region");
  query->add_option("--cell", cell, "full cell name")->capture_default_str();
  query->add_option("--arc", arc, "arc, for example A-Y-fall")->required();
  query->add_option("--transition", transition, "input transition in s, or with a suffix (50p)")->required();
  query->add_option("--load", load, "load in F, or with a suffix (10f)")->required();
  corner_options(query, options);

  std::string spice_header, netlist;
  double temperature = 25;
  auto* heldout = app.add_subcommand("heldout", "rerun the held-out points and print worst ratio and coverage");
  run_options(heldout, options);
  auto* header_option =
      heldout->add_option("--spice-header", spice_header, "model lines to include instead of the kit's (SIGNOFF_HEADER)");
  heldout->add_option("--netlist", netlist, "cell netlist instead of the kit's (SIGNOFF_NETLIST)");
  heldout->add_option("--temperature", temperature, ".temp of the runs with --spice-header (SIGNOFF_TEMP)")
      ->capture_default_str()
      ->needs(header_option);
  std::string points_file, points_arc;
  bool table = false;
  auto* points_option =
      heldout->add_option("--points", points_file, "run one arc at the points of a CSV file (transition_s,load_f)");
  auto* arc_option = heldout->add_option("--arc", points_arc, "arc of --points or --table, for example A-Y-fall");
  auto* table_option = heldout->add_flag(
      "--table", table,
      "judge the arc's written Liberty tables (delay, slew and every ECSM threshold) instead of its model, at "
      "--points or else at the centre of every table cell");
  points_option->needs(arc_option);
  table_option->needs(arc_option);
  heldout->footer("Without --spice-header the runs use the kit models at the temperature of the corner.");

  std::string solve_arc, solve_transition, solve_load, solve_pi, solve_header, solve_netlist;
  double solve_temperature = 25;
  bool solve_checked = false;
  auto* solve =
      app.add_subcommand("solve", "one arc at one point in the own transient solver, or its check against ngspice");
  cell_options(solve, options, "ngspice workers of --check");
  solve->add_option("--arc", solve_arc, "arc, for example A-Y-fall");
  solve->add_option("--transition", solve_transition, "input transition in s, or with a suffix (50p)");
  auto* load_option = solve->add_option("--load", solve_load, "capacitor load in F, or with a suffix (10f)");
  auto* pi_option = solve->add_option("--pi", solve_pi, "pi load Cnear,R,Cfar in F, ohms and F (5f,1000,20f)");
  load_option->excludes(pi_option);
  auto* check_option = solve->add_flag(
      "--check", solve_checked,
      "run the fixed check points through the solver and through ngspice, and print the worst ratios");
  auto* solve_header_option =
      solve->add_option("--spice-header", solve_header, "model lines to include instead of the kit's (SIGNOFF_HEADER)");
  solve->add_option("--netlist", solve_netlist, "cell netlist instead of the kit's (SIGNOFF_NETLIST)");
  solve->add_option("--temperature", solve_temperature, ".temp of the runs with --spice-header (SIGNOFF_TEMP)")
      ->capture_default_str()
      ->needs(solve_header_option);
  bool solve_benchmarked = false;
  auto* benchmark_option = solve->add_flag(
      "--benchmark", solve_benchmarked,
      "time the check's capacitor points of inv_2 and nand2_1 in the solver and in ngspice, on one core");
  benchmark_option->excludes(check_option)->excludes("--arc")->excludes("--transition");
  benchmark_option->excludes(load_option)->excludes(pi_option)->excludes(solve_header_option);
  check_option->excludes("--arc")->excludes("--transition")->excludes(load_option)->excludes(pi_option);
  solve->footer("Without --check, one --cell with --arc, --transition and --load or --pi. Device tables are kept under "
                "BUILD/device_tables and rebuilt when the models or the temperature change.");

  // print help at status 0, and every usage error like the flow's errors
  try {
    app.parse(argc, argv);
  } catch (const CLI::Success& success) {
    return app.exit(success);
  } catch (const CLI::ParseError& error) {
    std::cerr << "zulu: " << error.what() << "\n";
    return 2;
  }

  try {
    if (query->parsed()) options.cells = {cell};
    zulu::check_options(options);
    if (characterise->parsed()) return zulu::characterise(options);
    if (refit->parsed()) return zulu::refit(options);
    if (laws->parsed()) return zulu::device_laws(options);
    if (query->parsed()) {
      zulu::check_arc_name(arc);
      zulu::Point point{zulu::parse_quantity(transition, "transition"), zulu::parse_quantity(load, "load")};
      return zulu::query(options, cell, arc, point);
    }
    if (solve->parsed()) {
      if (!(solve_temperature > -273.15 && solve_temperature < 1000))
        throw zulu::Error("invalid --temperature: must be a temperature in C");
      if (solve_benchmarked) return zulu::solve_benchmark(options);
      if (solve_checked)
        return zulu::solve_check(options, solve->count("--cell") > 0, solve_header, solve_netlist, solve_temperature);
      if (!solve_header.empty() || !solve_netlist.empty())
        throw zulu::Error("--spice-header and --netlist serve --check only");
      if (solve->count("--cell") == 0) options.cells = {options.cells.front()};
      if (solve_arc.empty() || solve_transition.empty() || (solve_load.empty() && solve_pi.empty()))
        throw zulu::Error("solve needs --arc, --transition and --load or --pi, or else --check");
      zulu::check_arc_name(solve_arc);
      zulu::SolveLoad load;
      if (!solve_load.empty()) {
        load.near = zulu::parse_quantity(solve_load, "load");
      } else {
        std::vector<std::string> parts{""};
        for (char letter : solve_pi) {
          if (letter == ',') parts.emplace_back();
          else parts.back() += letter;
        }
        if (parts.size() != 3) throw zulu::Error("--pi '" + solve_pi + "' must be Cnear,R,Cfar");
        load.near = zulu::parse_quantity(parts[0], "pi near capacitance");
        load.resistance = zulu::parse_quantity(parts[1], "pi resistance");
        load.far = zulu::parse_quantity(parts[2], "pi far capacitance");
      }
      return zulu::solve(options, solve_arc, zulu::parse_quantity(solve_transition, "transition"), load);
    }
    if (heldout->parsed()) {
      if (!(temperature > -273.15 && temperature < 1000))
        throw zulu::Error("invalid --temperature " + std::to_string(temperature) + ": must be a temperature in C");
      if (!points_arc.empty() && points_file.empty() && !table) throw zulu::Error("--arc needs --points or --table");
      if (table) {
        zulu::check_arc_name(points_arc);
        return zulu::probe_table(options, points_arc, points_file, spice_header, netlist, temperature);
      }
      if (!points_file.empty()) {
        zulu::check_arc_name(points_arc);
        return zulu::probe_points(options, points_arc, points_file, spice_header, netlist, temperature);
      }
      return zulu::heldout(options, spice_header, netlist, temperature);
    }
  } catch (const zulu::Interrupted& stop) {
    std::cerr << "zulu: " << stop.what() << (refit->parsed() ? "" : "; the ngspice runs were stopped")
              << " and no result was replaced\n";
    return 130;
  } catch (const zulu::Error& error) {
    std::cerr << "zulu: " << error.what() << "\n";
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "zulu: internal error: " << error.what() << "\n";
    return 2;
  }
  return 2;
}
