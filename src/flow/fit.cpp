// Fit
#include <iostream>

#include "flow/flow.h"

namespace zulu {

void fit_arcs(CellRun& run) {
  for (auto& arc : run.arcs) {
    std::cerr << "fit: " << arc.name << "\n";
    try {
      arc.model.fit(arc.fit_runs);
      arc.fitted = true;
    } catch (const Error& error) {
      run.miss(arc.name, std::string("fit failed: ") + error.what());
      arc.passed = false;
    }
  }
}

}  // namespace zulu
