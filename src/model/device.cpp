// Alpha-power device law
#include "model/device.h"

#include <cmath>

namespace zulu {

double DeviceLaw::overdrive(double vgs) const {
  double x = (vgs - threshold) / smoothing;
  if (x > 40) return vgs - threshold;
  return smoothing * std::log1p(std::exp(x));
}

double DeviceLaw::overdrive_slope(double vgs) const {
  double x = (vgs - threshold) / smoothing;
  return x > 40 ? 1 : 1 / (1 + std::exp(-x));
}

double DeviceLaw::saturation_voltage(double vgs) const {
  // iterate the fixed point, since DIBL makes Vdsat depend on vds
  double vdsat = vdsat_gain * std::pow(overdrive(vgs), alpha / 2);
  for (int iteration = 0; iteration < 20; ++iteration)
    vdsat = vdsat_gain * std::pow(overdrive(vgs + dibl * vdsat), alpha / 2);
  return vdsat;
}

DeviceLaw::Current DeviceLaw::forward(double vgs, double vds) const {
  // softplus overdrive and its slope, with the threshold lowered by DIBL
  double effective = vgs - threshold + dibl * vds;
  double x = effective / smoothing;
  double drive = x > 40 ? effective : smoothing * std::log1p(std::exp(x));
  double d_drive = x > 40 ? 1 : 1 / (1 + std::exp(-x));

  double root = std::pow(drive, alpha / 2);
  double saturated = gain * root * root;
  double d_saturated = alpha * saturated / drive * d_drive;
  double vdsat = vdsat_gain * root;
  double d_vdsat = alpha / 2 * vdsat / drive * d_drive;
  double modulation = 1 + length_modulation * vds;

  Current current;
  if (vds >= vdsat) {
    current.value = saturated * modulation;
    current.d_vgs = d_saturated * modulation;
    current.d_vds = saturated * length_modulation + dibl * current.d_vgs;
    return current;
  }

  // linear region below Vdsat
  double ratio = vds / vdsat;
  double shape = (2 - ratio) * ratio;
  double d_shape = 2 - 2 * ratio;
  current.value = saturated * shape * modulation;
  current.d_vgs = modulation * (d_saturated * shape - saturated * d_shape * ratio / vdsat * d_vdsat);
  current.d_vds = saturated * (d_shape / vdsat * modulation + shape * length_modulation) +
                  dibl * current.d_vgs;
  return current;
}

DeviceLaw::Current DeviceLaw::conduct(double vgs, double vds) const {
  if (vds >= 0) return forward(vgs, vds);

  // swap source and drain
  Current reversed = forward(vgs - vds, -vds);
  Current current;
  current.value = -reversed.value;
  current.d_vgs = -reversed.d_vgs;
  current.d_vds = reversed.d_vgs + reversed.d_vds;
  return current;
}

}  // namespace zulu
