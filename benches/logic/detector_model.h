#pragma once

#include <array>

struct Comparators {
  bool p = false;
  bool n = false;
};

struct DetectorInputs {
  bool rst_n = false;
  bool en = false;
  bool acq = false;
  Comparators cmp;
};

struct DetectorOutputs {
  bool up = false;
  bool dn = false;
  bool fast = false;
  bool preset = true;
};

inline bool operator==(const DetectorOutputs& a, const DetectorOutputs& b) {
  return a.up == b.up && a.dn == b.dn && a.fast == b.fast && a.preset == b.preset;
}

// Reference model of one half's phase detector, from the rules of the quiescent-current loop: it is stepped
// once a rising clock edge with the inputs as they stood just before the edge.
class DetectorModel {
 public:
  static constexpr int kSynchroniserStages = 2;
  static constexpr int kWaitClocks = 3;           // 1.5 us at 2 MHz
  static constexpr int kAcquisitionClocks = 260;  // 130 us at 2 MHz
  static constexpr int kFastInFine = 16;          // 8 mV against 0.5 mV

  // a decision on edge k reads the sample of edge k - 2, which must lie kWaitClocks after the pulse's end
  static constexpr int kSettleEdges = kWaitClocks + kSynchroniserStages - 1;

  // EN and ACQ reach the state two edges after they are sampled, like the comparators
  static constexpr int kControlStages = 2;

  enum class Step { fast, fine8, fine4, fine2, fine1 };

  static int clocks(Step step) {
    switch (step) {
      case Step::fine8: return 8;
      case Step::fine4: return 4;
      case Step::fine2: return 2;
      default: return 1;
    }
  }

  static Step halve(Step step) {
    switch (step) {
      case Step::fast: return Step::fine8;
      case Step::fine8: return Step::fine4;
      case Step::fine4: return Step::fine2;
      default: return Step::fine1;
    }
  }

  void reset() {
    release_ = 0;
    synchroniser_ = {};
    controls_ = {};
    pulse_left_ = 0;
    settle_left_ = kSettleEdges;
    have_direction_ = false;
    outputs_ = DetectorOutputs{};
  }

  void clock(const DetectorInputs& in) {
    if (!in.rst_n) {
      reset();
      return;
    }

    // EN and ACQ through their synchroniser, which runs from the release of RST_N on
    Controls seen = controls_.back();
    for (int stage = kControlStages - 1; stage > 0; --stage) controls_[stage] = controls_[stage - 1];
    controls_[0] = {in.en, in.acq};

    // reset release through its own two-flop synchroniser
    if (release_ < kSynchroniserStages) {
      ++release_;
      return;
    }

    Comparators sample = synchroniser_.back();
    for (int stage = kSynchroniserStages - 1; stage > 0; --stage) synchroniser_[stage] = synchroniser_[stage - 1];
    synchroniser_[0] = in.cmp;

    // the first edge out of reset ends PRESET and picks the gear
    if (outputs_.preset) {
      outputs_.preset = false;
      step_ = seen.acq ? Step::fast : Step::fine1;
      edges_since_preset_ = 0;
    } else {
      ++edges_since_preset_;
    }

    // a running pulse finishes even with EN low
    if (pulse_left_ > 0) {
      if (--pulse_left_ == 0) {
        outputs_.up = outputs_.dn = outputs_.fast = false;
        settle_left_ = kSettleEdges;
      }
      return;
    }

    // the wait stands still while EN is low
    if (!seen.en) return;
    if (settle_left_ > 0) {
      --settle_left_;
      return;
    }

    bool gap = !sample.p && !sample.n;
    bool overlap = sample.p && sample.n;
    if (!gap && !overlap) return;

    if (edges_since_preset_ > kAcquisitionClocks) step_ = Step::fine1;
    bool reversal = have_direction_ && gap != last_up_;
    if (reversal) step_ = halve(step_);

    outputs_.up = gap;
    outputs_.dn = overlap;
    outputs_.fast = step_ == Step::fast;
    pulse_left_ = clocks(step_);
    have_direction_ = true;
    last_up_ = gap;
  }

  const DetectorOutputs& outputs() const { return outputs_; }

 private:
  struct Controls {
    bool en = false;
    bool acq = false;
  };

  int release_ = 0;
  std::array<Controls, kControlStages> controls_{};
  std::array<Comparators, kSynchroniserStages> synchroniser_{};
  Step step_ = Step::fine1;
  int edges_since_preset_ = 0;
  int pulse_left_ = 0;
  int settle_left_ = kSettleEdges;
  bool have_direction_ = false;
  bool last_up_ = false;
  DetectorOutputs outputs_;
};
