// Device law fit
#pragma once

#include <string>
#include <vector>

#include "model/device.h"

namespace zulu {

// Drain current of one finger over a grid of Vgs and Vds, source and bulk at
// their rail, in the device's own n-type frame (a p-type device's voltages
// are measured down from vdd and its current flows from source to drain)
struct DeviceSweep {
  std::string label;  // names the device kind and the run in messages
  double vdd = 0;
  std::vector<double> vgs, vds, current;  // V, V, A
};

// Throw an Error naming the sweep unless it holds a whole grid of finite
// values from 0 to vdd in both voltages, with a positive current wherever
// Vds is above zero
void check_sweep(const DeviceSweep& sweep);

// Natural logarithm of the law's forward current for vds > 0, without the
// underflow of the current itself far below threshold
double log_current(const DeviceLaw& law, double vgs, double vds);

// Parts of the sweep by gate voltage against the turn-on voltage Von:
// weak below Von - 0.1 V, strong from Von + 0.2 V, moderate between
enum class LawRegion { weak, moderate, strong };
constexpr int law_regions = 3;
const char* region_name(LawRegion region);

// Gate voltage at which the current at Vds = vdd first reaches 1e-3 of the
// current at full drive, interpolated in log current between levels. The
// sweep is checked first.
double turn_on_voltage(const DeviceSweep& sweep);
LawRegion law_region(double vgs, double turn_on);

struct RegionError {
  int points = 0;
  double log_rms = 0, log_worst = 0;
};

struct DeviceFit {
  DeviceLaw law;
  double log_rms = 0;    // root mean square of ln(I_law / I) over the fitted points
  double log_worst = 0;  // largest |ln(I_law / I)|
  int points = 0;        // fitted points, every one with Vds above zero
  int iterations = 0;    // over every start
  double turn_on = 0;    // Von, V
  RegionError regions[law_regions];  // by LawRegion
};

// Least squares of ln(I_law / I) over every point of the sweep with Vds
// above zero, by Levenberg-Marquardt from a fixed set of starts
DeviceFit fit_device_law(const DeviceSweep& sweep);

// The law of `fingers` parallel fingers of one kind, which share every
// terminal, so that only the gain grows
DeviceLaw parallel_law(const DeviceLaw& finger, int fingers);

}  // namespace zulu
