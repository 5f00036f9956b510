#pragma once

#include <algorithm>
#include <array>
#include <functional>
#include <string>

#include "detector_model.h"

// The detector's rules checked on its outputs alone, apart from the reference model's timing.
class RuleChecker {
 public:
  using Fail = std::function<void(long edge, const std::string& what)>;

  explicit RuleChecker(Fail fail) : fail_(std::move(fail)) {}

  // after a falling edge, where only the asynchronous reset may move the outputs
  void between_edges(long edge, const DetectorInputs& in, const DetectorOutputs& out) {
    common(edge, out);
    if (!in.rst_n) {
      if (!out.preset || out.up || out.dn || out.fast) fail_(edge, "reset asserted, outputs not PRESET = 1, UP = DN = FAST = 0");
      in_reset_ = true;
      pulse_ = false;
    }
  }

  // after a rising edge, with the inputs sampled on it
  void at_edge(long edge, const DetectorInputs& in, const DetectorOutputs& out) {
    history_[edge % history_.size()] = in;
    common(edge, out);

    if (!in.rst_n) {
      in_reset_ = true;
      pulse_ = false;
      return;
    }
    if (in_reset_) {
      in_reset_ = false;
      release_edges_ = 0;
      preset_fell_ = -1;
      have_previous_ = false;
    }

    // synchronised release: PRESET ends on the second or third edge after RST_N rises
    ++release_edges_;
    if (preset_fell_ < 0) {
      if (out.preset) {
        if (release_edges_ >= 3) fail_(edge, "PRESET still high three edges after reset release");
        if (out.up || out.dn || out.fast) fail_(edge, "pump output high during PRESET");
        return;
      }
      if (release_edges_ < 2) fail_(edge, "PRESET ended on the first edge after reset release");
      preset_fell_ = edge;
      last_end_ = edge;
      acquisition_ = synchronised(edge).acq;
    } else if (out.preset) {
      fail_(edge, "PRESET high again without reset");
    }

    bool pumping = out.up || out.dn;
    if (pumping && !pulse_) start(edge, out);
    else if (pumping && pulse_ && (out.up != up_ || out.fast != fast_)) fail_(edge, "pulse changed direction or gear");
    else if (!pumping && pulse_) finish(edge);

    // no pump stays on past the longest pulse, with EN high or low
    if (pulse_ && edge - start_ == kLongestPulse + 1) fail_(edge, "pump on for more than " + std::to_string(kLongestPulse) + " clocks");
  }

  long preset_fell() const { return preset_fell_; }

  // EN and ACQ as the state sees them on this edge: sampled kControlStages edges before
  const DetectorInputs& synchronised(long edge) const {
    return history_[(edge - DetectorModel::kControlStages) % history_.size()];
  }

 private:
  static constexpr long kLongestPulse = 8;

  static bool gap(const Comparators& c) { return !c.p && !c.n; }
  static bool overlap(const Comparators& c) { return c.p && c.n; }

  void common(long edge, const DetectorOutputs& out) {
    if (out.up && out.dn) fail_(edge, "UP and DN together");
    if (out.fast && !out.up && !out.dn) fail_(edge, "FAST without a pulse");
  }

  void start(long edge, const DetectorOutputs& out) {
    pulse_ = true;
    up_ = out.up;
    fast_ = out.fast;
    start_ = edge;

    if (!synchronised(edge).en) fail_(edge, "pulse started with the synchronised EN low");

    // the decision's sample went through two synchroniser stages
    long sampled = edge - DetectorModel::kSynchroniserStages;
    const DetectorInputs& sample = history_[sampled % history_.size()];
    if (up_ && !gap(sample.cmp)) fail_(edge, "UP without a gap in the sample it was decided on");
    if (!up_ && !overlap(sample.cmp)) fail_(edge, "DN without an overlap in the sample it was decided on");
    if (sampled < last_end_ + DetectorModel::kWaitClocks && last_end_ != preset_fell_)
      fail_(edge, "decision on a sample less than 1.5 us after the last pulse ended");
    if (sampled < preset_fell_) fail_(edge, "decision on a sample taken in reset");
  }

  void finish(long edge) {
    pulse_ = false;
    last_end_ = edge;
    long length = edge - start_;
    if (length != 1 && length != 2 && length != 4 && length != 8) fail_(edge, "pulse of " + std::to_string(length) + " clocks");
    if (fast_ && length != 1) fail_(edge, "FAST pulse longer than one clock");
    int size = fast_ ? DetectorModel::kFastInFine : static_cast<int>(length);

    int expected;
    bool forced = start_ - preset_fell_ > DetectorModel::kAcquisitionClocks;
    if (!acquisition_ || forced) expected = 1;
    else if (!have_previous_) expected = DetectorModel::kFastInFine;
    else if (up_ != previous_up_) expected = std::max(previous_size_ / 2, 1);
    else expected = previous_size_;
    if (size != expected) {
      std::string why = !acquisition_ ? " with ACQ low" : forced ? " more than 130 us after reset" : "";
      fail_(edge, "step of " + std::to_string(size) + " fine steps" + why + ", expected " + std::to_string(expected));
    }
    have_previous_ = true;
    previous_up_ = up_;
    previous_size_ = size;
  }

  Fail fail_;
  std::array<DetectorInputs, 4> history_{};
  bool in_reset_ = true;
  int release_edges_ = 0;
  long preset_fell_ = -1;
  bool acquisition_ = false;
  bool pulse_ = false;
  bool up_ = false;
  bool fast_ = false;
  long start_ = 0;
  long last_end_ = 0;
  bool have_previous_ = false;
  bool previous_up_ = false;
  int previous_size_ = 0;
};
