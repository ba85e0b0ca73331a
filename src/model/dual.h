// Forward-mode derivatives
#pragma once

#include <cmath>

#include <Eigen/Dense>

namespace zulu {

// A value with its gradient over N parameters. The model code is written
// once for double and for Dual, so that the fit's Jacobian comes from the
// same expressions as the crossings. Comparisons look at the value alone.
template <int N>
struct Dual {
  using Gradient = Eigen::Matrix<double, N, 1>;

  double value = 0;
  Gradient gradient = Gradient::Zero();

  Dual() = default;
  Dual(double constant) : value(constant) {}  // NOLINT: constants mix freely with duals
  Dual(double value_, const Gradient& gradient_) : value(value_), gradient(gradient_) {}

  static Dual parameter(double value, int index) {
    Dual dual(value);
    dual.gradient[index] = 1;
    return dual;
  }

  Dual& operator+=(const Dual& other) {
    value += other.value;
    gradient += other.gradient;
    return *this;
  }
  Dual& operator-=(const Dual& other) {
    value -= other.value;
    gradient -= other.gradient;
    return *this;
  }
  Dual& operator*=(const Dual& other) { return *this = *this * other; }
  Dual& operator/=(const Dual& other) { return *this = *this / other; }

  friend Dual operator-(const Dual& a) { return Dual(-a.value, -a.gradient); }
  friend Dual operator+(const Dual& a, const Dual& b) { return Dual(a.value + b.value, a.gradient + b.gradient); }
  friend Dual operator-(const Dual& a, const Dual& b) { return Dual(a.value - b.value, a.gradient - b.gradient); }
  friend Dual operator*(const Dual& a, const Dual& b) {
    return Dual(a.value * b.value, b.value * a.gradient + a.value * b.gradient);
  }
  friend Dual operator/(const Dual& a, const Dual& b) {
    double quotient = a.value / b.value;
    return Dual(quotient, (a.gradient - quotient * b.gradient) / b.value);
  }
  friend Dual operator+(const Dual& a, double b) { return Dual(a.value + b, a.gradient); }
  friend Dual operator+(double a, const Dual& b) { return Dual(a + b.value, b.gradient); }
  friend Dual operator-(const Dual& a, double b) { return Dual(a.value - b, a.gradient); }
  friend Dual operator-(double a, const Dual& b) { return Dual(a - b.value, -b.gradient); }
  friend Dual operator*(const Dual& a, double b) { return Dual(a.value * b, a.gradient * b); }
  friend Dual operator*(double a, const Dual& b) { return Dual(a * b.value, a * b.gradient); }
  friend Dual operator/(const Dual& a, double b) { return Dual(a.value / b, a.gradient / b); }
  friend Dual operator/(double a, const Dual& b) {
    double quotient = a / b.value;
    return Dual(quotient, -quotient / b.value * b.gradient);
  }

  friend bool operator<(const Dual& a, const Dual& b) { return a.value < b.value; }
  friend bool operator>(const Dual& a, const Dual& b) { return a.value > b.value; }
  friend bool operator<=(const Dual& a, const Dual& b) { return a.value <= b.value; }
  friend bool operator>=(const Dual& a, const Dual& b) { return a.value >= b.value; }
  friend bool operator<(const Dual& a, double b) { return a.value < b; }
  friend bool operator>(const Dual& a, double b) { return a.value > b; }
  friend bool operator<=(const Dual& a, double b) { return a.value <= b; }
  friend bool operator>=(const Dual& a, double b) { return a.value >= b; }
  friend bool operator<(double a, const Dual& b) { return a < b.value; }
  friend bool operator>(double a, const Dual& b) { return a > b.value; }

  friend Dual exp(const Dual& a) {
    double value = std::exp(a.value);
    return Dual(value, value * a.gradient);
  }
  friend Dual log(const Dual& a) { return Dual(std::log(a.value), a.gradient / a.value); }
  friend Dual log1p(const Dual& a) { return Dual(std::log1p(a.value), a.gradient / (1 + a.value)); }
  friend Dual sqrt(const Dual& a) {
    double value = std::sqrt(a.value);
    return Dual(value, a.gradient / (2 * value));
  }
  friend Dual pow(const Dual& a, double b) {
    double value = std::pow(a.value, b);
    return Dual(value, b * value / a.value * a.gradient);
  }
  friend Dual pow(const Dual& a, const Dual& b) {
    double value = std::pow(a.value, b.value);
    return Dual(value, value * (b.value / a.value * a.gradient + std::log(a.value) * b.gradient));
  }
};

// Value and the larger or smaller of two scalars, as std::max and std::min
// pick them, for double and Dual alike
inline double value_of(double a) { return a; }
template <int N>
double value_of(const Dual<N>& a) {
  return a.value;
}

template <class T, class U>
T larger(const T& a, const U& b) {
  return value_of(a) < value_of(b) ? T(b) : a;
}
template <class T, class U>
T smaller(const T& a, const U& b) {
  return value_of(b) < value_of(a) ? T(b) : a;
}

}  // namespace zulu
