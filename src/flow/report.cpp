// Characterisation report
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iomanip>
#include <sstream>

#include "flow/flow.h"

namespace zulu {

std::vector<int> histogram_bins(const std::vector<double>& ratios) {
  std::vector<int> bins(11, 0);
  for (double ratio : ratios) {
    if (std::isnan(ratio) || ratio < 0) throw Error("a histogram takes ratios of 0 or more");
    int bin = ratio > 1.0 ? 10 : std::max(0, static_cast<int>(std::ceil(ratio * 10 - 1e-9)) - 1);
    bins[std::min(bin, 10)]++;
  }
  return bins;
}

std::string histogram(const std::string& title, const std::vector<double>& ratios) {
  auto bins = histogram_bins(ratios);
  std::ostringstream out;
  out << title << " (" << ratios.size() << " values)\n";
  for (int k = 0; k < 11; ++k) {
    char label[32];
    if (k < 10) std::snprintf(label, sizeof label, "  %.1f-%.1f", k / 10.0, (k + 1) / 10.0);
    else std::snprintf(label, sizeof label, "  >1.0   ");
    out << label << " " << std::setw(4) << bins[k] << " " << std::string(bins[k], '#') << "\n";
  }
  return out.str();
}

std::string cell_report(const CellRun& run) {
  std::ostringstream report;
  report << "cell " << run.name << "\n";
  report << "  arc            fit residual  coverage  held-out worst  at\n";
  for (const auto& arc : run.arcs)
    report << "  " << std::left << std::setw(14) << arc.name << " " << std::setw(13)
           << (arc.fitted ? format_number(arc.model->fit_residual(), 3) : std::string("-")) << " " << std::setw(9)
           << format_number(arc.region.coverage(), 3) << " " << std::setw(15) << format_number(arc.verdict.worst, 3)
           << " " << arc.heldout_where << (arc.passed ? "" : "  (left out)") << "\n";
  // stack nodes of each stack arc: its case, CX and coupling, and the bump seen in ngspice
  for (const auto& arc : run.arcs) {
    const auto* stack = dynamic_cast<const StackModel*>(arc.model.get());
    if (!stack || !arc.stack || arc.stack->stack_nodes.empty()) continue;
    double least = INFINITY, most = -INFINITY;
    int runs = 0;
    for (const auto* set : {&arc.fit_runs, &arc.region_runs, &arc.heldout_runs})
      for (const auto& row : *set)
        if (row.ok && row.bump) {
          least = std::min(least, *row.bump);
          most = std::max(most, *row.bump);
          runs++;
        }
    std::string nodes;
    for (const auto& node : arc.stack->stack_nodes) nodes += (nodes.empty() ? "" : " ") + node;
    report << "  stack " << arc.name << ": case " << (stack->stack_case() == StackCase::upper ? "1 (upper)" : "2 (lower)")
           << (arc.stack->stack_nodes.size() > 1 ? ", nodes " : ", node ") << nodes << ", CX "
           << format_number(stack->netlist().stack_cap * 1e15, 3) << " fF at the start";
    if (arc.fitted) {
      StackStage stage = stack->stage();
      report << ", " << format_number(stage.stack_cap * 1e15, 3) << " fF fitted, coupling "
             << format_number(stack->netlist().stack_coupling * 1e15, 3) << " fF at the start, "
             << format_number(stage.stack_coupling * 1e15, 3) << " fF fitted";
    }
    if (runs > 0)
      report << ", bump " << format_number(least, 3) << " V to " << format_number(most, 3) << " V over " << runs << " runs";
    report << "\n";
  }
  report << "  ngspice runs: ";
  for (const auto& [set, figures] : run.runs) report << set << " " << figures.runs << " (" << figures.failed << " failed)  ";
  report << "\n";

  // count runs against a direct run at every table entry
  int full_grid = 0, method = 0;
  for (const auto& [name, table] : run.tables) {
    report << "  table " << name << ": " << table.delay.transition.size() << " x " << table.delay.load.size()
           << " entries, " << table.model_entries << " from the model, " << table.direct_entries
           << " from direct runs (" << table.planned_entries
           << " of them fit or region runs), interpolation against its share " << describe_interpolation(run.grids.at(name))
           << "\n";
    full_grid += static_cast<int>(table.delay.transition.size() * table.delay.load.size());
  }
  for (const auto& [set, figures] : run.runs) method += figures.runs;
  report << "  runs of the method " << method << " against " << full_grid
         << " for a direct run at every entry of the same tables\n";

  // runs of each arc by set
  for (const auto& arc : run.arcs) {
    auto table = run.tables.find(arc.name);
    int grid = table == run.tables.end() ? 0 : table->second.grid_runs;
    int total = static_cast<int>(arc.fit_runs.size() + arc.region_runs.size() + arc.heldout_runs.size()) + grid;
    report << "  runs " << std::left << std::setw(14) << arc.name << " fit " << arc.fit_runs.size() << ", region "
           << arc.region_runs.size() << ", held-out " << arc.heldout_runs.size() << ", grid " << grid << ", "
           << total << " in all" << (arc.passed ? "" : "  (left out)") << "\n";
  }
  return report.str();
}

}  // namespace zulu
