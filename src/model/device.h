// Alpha-power device law
#pragma once

namespace zulu {

// Sakurai-Newton alpha-power law for one device in its own n-type frame
// (a p-type device is handled by mirroring its voltages about the rail).
// The overdrive is a softplus of Vgs - VT, so the current falls off
// exponentially below threshold instead of stopping dead at VT.
struct DeviceLaw {
  double gain = 0;          // K, A/V^alpha
  double threshold = 0;     // VT, V
  double alpha = 1.3;
  double vdsat_gain = 0;    // Kv, V^(1 - alpha/2)
  double length_modulation = 0;  // lambda, 1/V
  double smoothing = 0.05;  // width of the softplus turn-on, V
  double dibl = 0;          // eta, threshold drop per volt of vds

  struct Current {
    double value = 0;  // A, drain to source
    double d_vgs = 0;  // A/V
    double d_vds = 0;  // A/V
  };

  // Forward current for vds >= 0
  Current forward(double vgs, double vds) const;

  // Current from drain to source for either sign of vds; a negative vds
  // swaps the roles of source and drain.
  Current conduct(double vgs, double vds) const;

  double overdrive(double vgs) const;
  double overdrive_slope(double vgs) const;  // d overdrive / d vgs

  // Drain voltage where the linear region meets saturation
  double saturation_voltage(double vgs) const;
};

}  // namespace zulu
