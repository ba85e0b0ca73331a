// Inverter TCP model
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "model/dual.h"
#include "model/stage.h"
#include "model/tcp_model.h"

namespace zulu {

// One pulling and one opposing device on the output node, with the Miller
// capacitance CM from the input and the own output capacitance CO
class InverterModel : public TcpModel {
 public:
  explicit InverterModel(StageConditions conditions, FitSettings settings = {},
                         std::optional<MeasuredStage> measured = std::nullopt);

  std::string kind() const override { return "inverter"; }
  std::shared_ptr<TcpModel> blank() const override {
    return std::make_shared<InverterModel>(conditions_, settings_, measured_);
  }
  const std::optional<MeasuredStage>& measured() const { return measured_; }

 protected:
  Eigen::VectorXd start_vector(const FitStart& start) const override;
  std::vector<int> held_parameters() const override;
  RawResponse respond(const Eigen::VectorXd& parameters, const Point& point) const override;
  std::vector<std::pair<std::string, double>> physical(const Eigen::VectorXd& parameters) const override;
  Eigen::VectorXd from_physical(const std::vector<std::pair<std::string, double>>& values) const override;

 private:
  std::optional<MeasuredStage> measured_;
};

// Device laws on the fit's real line, shared by every stage model
constexpr int device_fields = 7;
void pack_device(const DeviceLaw& device, double vdd, Eigen::VectorXd& vector, int base);
DeviceLaw unpack_device(const Eigen::VectorXd& vector, double vdd, int base);
template <int N>
BasicDeviceLaw<Dual<N>> unpack_device(const std::vector<Dual<N>>& vector, double vdd, int base);
void name_device(const DeviceLaw& device, const std::string& prefix,
                 std::vector<std::pair<std::string, double>>& values);
DeviceLaw named_device(const std::vector<std::pair<std::string, double>>& values, const std::string& prefix,
                       const std::string& model);
// Start of a device law that carries on_current at full drive
DeviceLaw start_device(double on_current, double vdd);

}  // namespace zulu
