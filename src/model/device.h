// Alpha-power device law
#pragma once

#include <cmath>

namespace zulu {

// Sakurai-Newton alpha-power law for one device in its own n-type frame
// (a p-type device is handled by mirroring its voltages about the rail).
// The overdrive is a softplus of Vgs - VT, so the current falls off
// exponentially below threshold instead of stopping dead at VT.
template <class T>
struct BasicDeviceLaw {
  T gain = 0;          // K, A/V^alpha
  T threshold = 0;     // VT, V
  T alpha = 1.3;
  T vdsat_gain = 0;    // Kv, V^(1 - alpha/2)
  T length_modulation = 0;  // lambda, 1/V
  T smoothing = 0.05;  // width of the softplus turn-on, V
  T dibl = 0;          // eta, threshold drop per volt of vds

  struct Current {
    T value = 0;  // A, drain to source
    T d_vgs = 0;  // A/V
    T d_vds = 0;  // A/V
  };

  // Forward current for vds >= 0
  Current forward(const T& vgs, const T& vds) const;
  // The same current alone, without its derivatives in the voltages
  T forward_value(const T& vgs, const T& vds) const;

  // Current from drain to source for either sign of vds; a negative vds
  // swaps the roles of source and drain.
  Current conduct(const T& vgs, const T& vds) const;
  T conduct_value(const T& vgs, const T& vds) const;

  T overdrive(const T& vgs) const;
  T overdrive_slope(const T& vgs) const;  // d overdrive / d vgs

  // Drain voltage where the linear region meets saturation
  T saturation_voltage(const T& vgs) const;
};

using DeviceLaw = BasicDeviceLaw<double>;

template <class T>
T BasicDeviceLaw<T>::overdrive(const T& vgs) const {
  using std::exp, std::log1p;
  T x = (vgs - threshold) / smoothing;
  if (x > 40) return vgs - threshold;
  return smoothing * log1p(exp(x));
}

template <class T>
T BasicDeviceLaw<T>::overdrive_slope(const T& vgs) const {
  using std::exp;
  T x = (vgs - threshold) / smoothing;
  return x > 40 ? T(1) : T(1 / (1 + exp(-x)));
}

template <class T>
T BasicDeviceLaw<T>::saturation_voltage(const T& vgs) const {
  // iterate the fixed point, since DIBL makes Vdsat depend on vds
  using std::pow;
  T vdsat = vdsat_gain * pow(overdrive(vgs), alpha / 2);
  for (int iteration = 0; iteration < 20; ++iteration)
    vdsat = vdsat_gain * pow(overdrive(vgs + dibl * vdsat), alpha / 2);
  return vdsat;
}

template <class T>
typename BasicDeviceLaw<T>::Current BasicDeviceLaw<T>::forward(const T& vgs, const T& vds) const {
  using std::exp, std::log1p, std::pow;

  // softplus overdrive and its slope, with the threshold lowered by DIBL
  T effective = vgs - threshold + dibl * vds;
  T x = effective / smoothing;
  T drive = effective, d_drive = 1;
  if (!(x > 40)) {
    T rise = exp(x);
    drive = smoothing * log1p(rise);
    d_drive = rise / (1 + rise);
  }

  T root = pow(drive, alpha / 2);
  T saturated = gain * root * root;
  T d_saturated = alpha * saturated / drive * d_drive;
  T vdsat = vdsat_gain * root;
  T d_vdsat = alpha / 2 * vdsat / drive * d_drive;
  T modulation = 1 + length_modulation * vds;

  Current current;
  if (vds >= vdsat) {
    current.value = saturated * modulation;
    current.d_vgs = d_saturated * modulation;
    current.d_vds = saturated * length_modulation + dibl * current.d_vgs;
    return current;
  }

  // linear region below Vdsat
  T ratio = vds / vdsat;
  T shape = (2 - ratio) * ratio;
  T d_shape = 2 - 2 * ratio;
  current.value = saturated * shape * modulation;
  current.d_vgs = modulation * (d_saturated * shape - saturated * d_shape * ratio / vdsat * d_vdsat);
  current.d_vds = saturated * (d_shape / vdsat * modulation + shape * length_modulation) +
                  dibl * current.d_vgs;
  return current;
}

template <class T>
T BasicDeviceLaw<T>::forward_value(const T& vgs, const T& vds) const {
  using std::pow;
  T root = pow(overdrive(vgs + dibl * vds), alpha / 2);
  T saturated = gain * root * root;
  T vdsat = vdsat_gain * root;
  T modulation = 1 + length_modulation * vds;
  if (vds >= vdsat) return saturated * modulation;
  T ratio = vds / vdsat;
  return saturated * ((2 - ratio) * ratio) * modulation;
}

template <class T>
T BasicDeviceLaw<T>::conduct_value(const T& vgs, const T& vds) const {
  if (vds >= 0) return forward_value(vgs, vds);
  return -forward_value(vgs - vds, -vds);
}

template <class T>
typename BasicDeviceLaw<T>::Current BasicDeviceLaw<T>::conduct(const T& vgs, const T& vds) const {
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
