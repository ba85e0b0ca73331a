// Stack TCP model
#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "model/stack_stage.h"
#include "model/tcp_model.h"

namespace zulu {

// Capacitances at the stack node read from the netlist's devices, the fit's
// start for CX and the coupling from the switching gate
struct StackNetlist {
  double stack_cap = 0;                // F
  double stack_coupling = 0;           // F
  std::optional<MeasuredStage> stage;  // the rest of the stage, where it was measured
  std::optional<HangingLoad> hanging;  // a node off both paths that hangs on Y
};

// The stack's shape parameters are held five times more loosely than the
// inverter's, which its fits on nand2_1 and nand2_8 needed to reach the
// light loads. The fit takes up to 150 steps a start, because the pMOS
// stacks of a21oi_2 were still moving at 60. The coupling from the switching
// gate into X is held a hundred times more tightly than the other
// parameters, because a loose coupling let the fit of nand2_8 A-Y-fall move
// Y's own charge onto it, and its current, which stops at the ramp's end,
// turned TCP 0.1 back as TR grew. Where the stage was measured, CO, CM
// and CX start from their ngspice charge values and are held towards them
// with a weight of 0.25.
FitSettings stack_fit_settings();

// Two-device stack under the output, case 1 when the input drives the upper
// device and case 2 when it drives the lower one. A p-type stack is taken
// into the n-type frame by measuring every voltage from vdd.
class StackModel : public TcpModel {
 public:
  StackModel(StageConditions conditions, StackCase which, bool p_type, StackNetlist netlist,
             FitSettings settings = stack_fit_settings());

  std::string kind() const override { return "stack"; }
  std::shared_ptr<TcpModel> blank() const override {
    return std::make_shared<StackModel>(conditions_, which_, p_type_, netlist_, settings_);
  }
  StackCase stack_case() const { return which_; }
  bool p_type() const { return p_type_; }
  const StackNetlist& netlist() const { return netlist_; }

  // The physical stage of the fitted or loaded coefficients
  StackStage stage() const;
  // The stage's own response before the corrections, in the stack's frame
  StackResponse response(const Point& point) const;

 protected:
  Eigen::VectorXd start_vector(const FitStart& start) const override;
  std::vector<Eigen::VectorXd> start_vectors(const FitStart& start) const override;
  std::vector<int> held_parameters() const override;
  double held_weight(int parameter) const override;
  RawResponse respond(const Eigen::VectorXd& parameters, const Point& point) const override;
  bool gives_gradients() const override { return true; }
  bool respond_gradient(const Eigen::VectorXd& parameters, const Point& point, RawResponse& raw,
                        Eigen::MatrixXd& gradient) const override;
  std::vector<std::pair<std::string, double>> physical(const Eigen::VectorXd& parameters) const override;
  Eigen::VectorXd from_physical(const std::vector<std::pair<std::string, double>>& values) const override;

 private:
  StackStage unpack(const Eigen::VectorXd& parameters) const;
  template <class T, class Vector>
  BasicStackStage<T> unpack_as(const Vector& parameters) const;
  Eigen::VectorXd start_with(const FitStart& start, double body, double drive) const;
  bool input_rises_in_frame() const;
  std::vector<double> frame_levels() const;

  StackCase which_;
  bool p_type_;
  StackNetlist netlist_;
};

}  // namespace zulu
