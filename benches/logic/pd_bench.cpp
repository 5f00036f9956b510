#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "Vgleq_pd_pair.h"
#include "detector_model.h"
#include "rule_checker.h"
#include "verilated.h"

namespace {

constexpr double kClockUs = 0.5;
constexpr int kHalves = 2;
constexpr int kPrinted = 30;

Comparators gap() { return {false, false}; }
Comparators overlap() { return {true, true}; }

Comparators state(char code) {
  switch (code) {
    case 'g': return {false, false};
    case 'o': return {true, true};
    case 'p': return {true, false};
    case 'n': return {false, true};
  }
  std::fprintf(stderr, "unknown comparator state '%c'\n", code);
  std::exit(2);
}

class Report {
 public:
  void begin(const std::string& name) {
    name_ = name;
    case_failures_ = 0;
  }

  void fail(const std::string& where, long edge, const std::string& what) {
    ++case_failures_;
    ++failures_;
    if (failures_ <= kPrinted)
      std::printf("FAIL %s %s, edge %ld (%.1f us into the case): %s\n", name_.c_str(), where.c_str(), edge, edge * kClockUs, what.c_str());
  }

  void end() { std::printf("case %-16s %ld failed checks\n", name_.c_str(), case_failures_); }

  long failures() const { return failures_; }

 private:
  std::string name_;
  long case_failures_ = 0;
  long failures_ = 0;
};

struct Pulse {
  long start;
  long end;
  bool up;
  bool fast;
  int size() const { return fast ? DetectorModel::kFastInFine : static_cast<int>(end - start); }
};

// Comparator states of one half; drive() is called on each falling edge with the outputs of the last rising
// edge and returns the state that the next rising edge samples.
class Source {
 public:
  virtual ~Source() = default;
  virtual Comparators drive(long edge, const DetectorOutputs& out) = 0;
};

class Fixed : public Source {
 public:
  explicit Fixed(Comparators value) : value_(value) {}
  Comparators drive(long, const DetectorOutputs&) override { return value_; }

 private:
  Comparators value_;
};

class RandomStates : public Source {
 public:
  RandomStates(unsigned seed, double change) : random_(seed), change_(change) {}

  Comparators drive(long, const DetectorOutputs&) override {
    if (std::uniform_real_distribution<double>(0, 1)(random_) < change_) {
      int pick = std::uniform_int_distribution<int>(0, 3)(random_);
      value_ = {bool(pick & 1), bool(pick & 2)};
    }
    return value_;
  }

 private:
  std::mt19937 random_;
  double change_;
  Comparators value_;
};

// Iq of one half in ln(Iq / 200 uA): each pump clock moves it by one fine step (16 with FAST), the hold
// capacitor droops, and the main loop shows a step to the comparators lag clocks later. An output offset
// makes a band of +/-band in which one comparator is high and the other low.
class Plant : public Source {
 public:
  struct Setting {
    double start = 0;
    double fine = 0.02;
    double band = 0.01;
    double droop = 0;
    int lag = 2;
    bool p_high_in_band = true;
  };

  explicit Plant(const Setting& setting) : setting_(setting), level_(setting.start), delayed_(setting.lag + 1, setting.start) {}

  Comparators drive(long, const DetectorOutputs& out) override {
    double step = out.fast ? DetectorModel::kFastInFine * setting_.fine : setting_.fine;
    if (out.up) level_ += step;
    if (out.dn) level_ -= step;
    level_ += droop();

    delayed_.erase(delayed_.begin());
    delayed_.push_back(level_);
    double seen = delayed_.front();
    bool above = seen > setting_.band;
    bool below = seen < -setting_.band;
    if (above) return overlap();
    if (below) return gap();
    return setting_.p_high_in_band ? Comparators{true, false} : Comparators{false, true};
  }

  double level() const { return level_; }
  const Setting& setting() const { return setting_; }

 protected:
  virtual double droop() { return setting_.droop; }
  double level_;

 private:
  Setting setting_;
  std::vector<double> delayed_;
};

// Acquisition that lands inside the mixed band: from the landing on, HOLD droops so that Iq leaves the band at a
// chosen edge on the side it came from, which asks for one more step in the same direction.
class Landing : public Plant {
 public:
  Landing(const Setting& setting, long leave_edge) : Plant(setting), leave_edge_(leave_edge) {}

  Comparators drive(long edge, const DetectorOutputs& out) override {
    edge_ = edge;
    return Plant::drive(edge, out);
  }

  long landed() const { return landed_; }

 private:
  double droop() override {
    double band = setting().band;
    if (landed_ < 0 && std::fabs(level_) < band) {
      landed_ = edge_;
      double clocks = std::max(1.0, double(leave_edge_ - edge_));
      double distance = setting().start < 0 ? -(level_ + band) : band - level_;
      rate_ = distance / clocks * 1.02;
    }
    return landed_ >= 0 ? rate_ : 0;
  }

  long leave_edge_;
  long edge_ = 0;
  long landed_ = -1;
  double rate_ = 0;
};

// After each pulse, states that the wait must ignore: `early` for the first two samples, then `held` for
// held_clocks samples, then the state that decides.
class WaitProbe : public Source {
 public:
  WaitProbe(Comparators early, Comparators held, int held_clocks, Comparators decide)
      : early_(early), held_(held), held_clocks_(held_clocks), decide_(decide) {}

  Comparators drive(long edge, const DetectorOutputs& out) override {
    bool pumping = out.up || out.dn;
    if (was_pumping_ && !pumping) ended_ = edge;
    was_pumping_ = pumping;
    if (pumping || ended_ < 0) return decide_;
    long sample = edge + 1 - ended_;
    if (sample < DetectorModel::kWaitClocks) return early_;
    if (sample < DetectorModel::kWaitClocks + held_clocks_) return held_;
    return decide_;
  }

 private:
  Comparators early_, held_, decide_;
  int held_clocks_;
  bool was_pumping_ = false;
  long ended_ = -1;
};

class Scripted : public Source {
 public:
  Comparators value;
  Comparators drive(long, const DetectorOutputs&) override { return value; }
};

// Asks for a pulse in one direction for `per_direction` pulses, then in the other, so that acquisition steps
// through every gear: two fast pulses, then two each of 8, 4, 2 and 1 clocks, then fine pulses.
class Reversing : public Source {
 public:
  Reversing(bool up_first, int per_direction) : up_(up_first), per_direction_(per_direction) {}

  Comparators drive(long, const DetectorOutputs& out) override {
    bool pumping = out.up || out.dn;
    if (pumping && !was_pumping_ && ++pulses_ % per_direction_ == 0) up_ = !up_;
    was_pumping_ = pumping;
    return up_ ? gap() : overlap();
  }

 private:
  bool up_;
  int per_direction_;
  int pulses_ = 0;
  bool was_pumping_ = false;
};

struct Controls {
  bool rst_n = false;
  bool en = true;
  bool acq = true;
};

class Bench {
 public:
  Bench(Report& report, Source& a, Source& b) : report_(report) {
    // flops start random, from a fixed seed
    context_ = std::make_unique<VerilatedContext>();
    const char* arguments[] = {"pd_bench", "+verilator+rand+reset+2", "+verilator+seed+7"};
    context_->commandArgs(3, arguments);
    top_ = std::make_unique<Vgleq_pd_pair>(context_.get());
    sources_ = {&a, &b};
    for (int half = 0; half < kHalves; ++half) {
      std::string where = half == 0 ? "half A" : "half B";
      rules_.emplace_back([this, where](long edge, const std::string& what) { report_.fail(where, edge, what); });
      model_[half].reset();
    }

    // power-up with RST_N high, so that the first reset is asserted by an edge
    controls.rst_n = true;
    apply(false);
    controls.rst_n = false;
  }

  ~Bench() { top_->final(); }

  Controls controls;

  // one clock period: the bench moves its inputs on the falling edge, the detector acts on the rising edge
  void cycle() {
    for (int half = 0; half < kHalves; ++half) inputs_[half].cmp = sources_[half]->drive(edge_, output(half));
    apply(false);
    for (int half = 0; half < kHalves; ++half) {
      if (!controls.rst_n) model_[half].reset();
      compare(half);
      rules_[half].between_edges(edge_, inputs_[half], output(half));
    }

    apply(true);
    ++edge_;
    for (int half = 0; half < kHalves; ++half) {
      model_[half].clock(inputs_[half]);
      compare(half);
      rules_[half].at_edge(edge_, inputs_[half], output(half));
      record(half);
    }
  }

  void run(long clocks) {
    for (long i = 0; i < clocks; ++i) cycle();
  }

  void reset(long clocks) {
    controls.rst_n = false;
    run(clocks);
    controls.rst_n = true;
  }

  DetectorOutputs output(int half) const {
    unsigned bits = top_->out >> (4 * half);
    return {bool(bits & 1), bool(bits & 2), bool(bits & 4), bool(bits & 8)};
  }

  long edge() const { return edge_; }
  long preset_fell(int half) const { return rules_[half].preset_fell(); }
  const std::vector<Pulse>& pulses(int half) const { return pulses_[half]; }

 private:
  void apply(bool clock) {
    unsigned in = 0;
    for (int half = 0; half < kHalves; ++half) {
      inputs_[half].rst_n = controls.rst_n;
      inputs_[half].en = controls.en;
      inputs_[half].acq = controls.acq;
      in |= (inputs_[half].cmp.p ? 1u : 0u) << (2 * half);
      in |= (inputs_[half].cmp.n ? 2u : 0u) << (2 * half);
    }
    in |= (clock ? 1u : 0u) << 4;
    in |= (controls.rst_n ? 1u : 0u) << 5;
    in |= (controls.en ? 1u : 0u) << 6;
    in |= (controls.acq ? 1u : 0u) << 7;
    top_->in = in;
    top_->eval();
    context_->timeInc(1);
  }

  void compare(int half) {
    DetectorOutputs dut = output(half), expected = model_[half].outputs();
    if (dut == expected) return;
    char text[160];
    std::snprintf(text, sizeof text, "reference model expects up %d dn %d fast %d preset %d, detector gives %d %d %d %d",
                  expected.up, expected.dn, expected.fast, expected.preset, dut.up, dut.dn, dut.fast, dut.preset);
    report_.fail(half == 0 ? "half A" : "half B", edge_, text);
  }

  void record(int half) {
    DetectorOutputs out = output(half);
    bool pumping = out.up || out.dn;
    auto& list = pulses_[half];
    if (pumping && !pumping_[half]) list.push_back({edge_, -1, out.up, out.fast});
    if (!pumping && pumping_[half] && !list.empty()) list.back().end = edge_;
    pumping_[half] = pumping;
  }

  Report& report_;
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vgleq_pd_pair> top_;
  std::array<Source*, kHalves> sources_{};
  std::array<DetectorInputs, kHalves> inputs_{};
  std::array<DetectorModel, kHalves> model_{};
  std::vector<RuleChecker> rules_;
  std::array<std::vector<Pulse>, kHalves> pulses_;
  std::array<bool, kHalves> pumping_{};
  long edge_ = 0;
};

long clocks(double us) { return std::lround(us / kClockUs); }

void expect(Report& report, bool ok, const std::string& where, long edge, const std::string& what) {
  if (!ok) report.fail(where, edge, what);
}

const char* name(int half) { return half == 0 ? "half A" : "half B"; }

// sizes of the steps at each reversal, in fine steps
std::vector<int> reversal_sizes(const std::vector<Pulse>& pulses) {
  std::vector<int> sizes;
  for (size_t i = 1; i < pulses.size(); ++i)
    if (pulses[i].up != pulses[i - 1].up) sizes.push_back(pulses[i].size());
  return sizes;
}

bool converged(Report& report, int half, const Plant& plant, long edge) {
  const auto& s = plant.setting();
  double limit = s.band + 2 * s.fine + 10 * std::fabs(s.droop);
  bool ok = std::fabs(plant.level()) <= limit;
  char text[120];
  std::snprintf(text, sizeof text, "plant not settled: ln(Iq/target) %.4f against +/-%.4f", plant.level(), limit);
  expect(report, ok, name(half), edge, text);
  return ok;
}

// reset values from power-up, and reset asserted in the middle of a pulse
void reset_values(Report& report) {
  report.begin("reset_values");
  RandomStates a(101, 0.3), b(102, 0.5);
  Bench bench(report, a, b);
  bench.controls.en = true;
  bench.controls.acq = true;
  bench.reset(10);

  int hits = 0;
  for (int round = 0; round < 6; ++round) {
    bench.controls.acq = round % 2 == 0;
    long limit = bench.edge() + 400;
    while (!(bench.output(0).up || bench.output(0).dn) && bench.edge() < limit) bench.cycle();
    if (bench.output(0).up || bench.output(0).dn) ++hits;
    bench.run(round % 3);
    bench.reset(1 + round);
    bench.run(20 + 7 * round);
  }
  expect(report, hits == 6, "half A", bench.edge(), "a reset was not asserted in the middle of a pulse");
  report.end();
}

// fast steps from Iq/10 and from 10 Iq, halving at each reversal down to the fine step
void acquisition(Report& report) {
  report.begin("acquisition");
  Plant::Setting low{-2.3, 0.02, 0.005, 1e-4, 2, true};
  Plant::Setting high{2.3, 0.03, 0.01, -1e-4, 1, false};
  Plant a(low), b(high);
  Bench bench(report, a, b);
  bench.reset(4);
  bench.run(clocks(400));

  std::vector<int> halving = {8, 4, 2, 1};
  for (int half = 0; half < kHalves; ++half) {
    const auto& pulses = bench.pulses(half);
    long end_of_acquisition = bench.preset_fell(half) + DetectorModel::kAcquisitionClocks;
    expect(report, !pulses.empty() && pulses.front().fast, name(half), bench.edge(), "acquisition did not start with a fast step");
    auto sizes = reversal_sizes(pulses);
    bool ordered = sizes.size() >= halving.size() && std::equal(halving.begin(), halving.end(), sizes.begin());
    expect(report, ordered, name(half), bench.edge(), "steps at the first four reversals are not 8, 4, 2, 1 fine steps");
    long first_fine = -1;
    for (size_t i = 1; i < pulses.size() && first_fine < 0; ++i)
      if (pulses[i].size() == 1 && pulses[i].up != pulses[i - 1].up) first_fine = pulses[i].start;
    expect(report, first_fine > 0 && first_fine <= end_of_acquisition, name(half), first_fine,
           "the fine step was not reached by reversals within 130 us");
    converged(report, half, half == 0 ? a : b, bench.edge());
  }
  report.end();
}

// the fine step forced 130 us after reset, with a gap that never closes and a plant too far to reach
void forced_fine(Report& report) {
  report.begin("forced_fine");
  Fixed a(gap());
  Plant b({-2.3, 0.001, 0.005, 0, 2, true});
  Bench bench(report, a, b);
  bench.reset(3);
  bench.run(clocks(260));

  for (int half = 0; half < kHalves; ++half) {
    long end_of_acquisition = bench.preset_fell(half) + DetectorModel::kAcquisitionClocks;
    int fast_before = 0, fine_after = 0;
    for (const auto& pulse : bench.pulses(half)) {
      if (pulse.start <= end_of_acquisition) fast_before += pulse.fast;
      else if (pulse.size() == 1) ++fine_after;
      else expect(report, false, name(half), pulse.start, "coarse step after 130 us");
    }
    expect(report, fast_before >= 40, name(half), end_of_acquisition, "fewer than 40 fast steps before 130 us");
    expect(report, fine_after >= 40, name(half), bench.edge(), "fewer than 40 fine steps after 130 us");
  }
  report.end();
}

// Acquisition lands in the mixed band with the fast step, then HOLD droops out of it; the edge at which Iq
// leaves the band is swept across 130 us.
void mixed_landing(Report& report) {
  report.begin("mixed_landing");
  for (long leave = 245; leave <= 285; ++leave) {
    Landing a({-0.32 * 5, 0.02, 0.06, 0, 2, true}, leave);
    Landing b({0.32 * 4, 0.02, 0.04, 0, 1, false}, leave + 3);
    Bench bench(report, a, b);
    bench.reset(2);
    bench.run(clocks(200));

    for (int half = 0; half < kHalves; ++half) {
      const Landing& plant = half == 0 ? a : b;
      const auto& pulses = bench.pulses(half);
      long end_of_acquisition = bench.preset_fell(half) + DetectorModel::kAcquisitionClocks;
      std::vector<Pulse> before, after;
      for (const auto& pulse : pulses) (pulse.start <= plant.landed() ? before : after).push_back(pulse);

      bool landed_fast = plant.landed() > 0 && !before.empty() && before.back().fast && reversal_sizes(before).empty();
      expect(report, landed_fast, name(half), plant.landed(), "no landing in the mixed band with the fast step");
      expect(report, !after.empty() && after.front().start > plant.landed() + 20, name(half), plant.landed(),
             "no pulse after the droop, or a pulse right after the landing");
      for (const auto& pulse : after)
        if (pulse.start > end_of_acquisition && pulse.size() != 1)
          expect(report, false, name(half), pulse.start, "step of " + std::to_string(pulse.size()) + " fine steps after 130 us");
    }
  }
  report.end();
}

// EN low: no pulse begins, and the pump is still once a pulse that was running has ended
void enable(Report& report) {
  report.begin("enable");
  RandomStates a(201, 0.4);
  Plant b({-1.0, 0.02, 0.01, 0, 2, true});
  Bench bench(report, a, b);
  std::mt19937 random(202);
  bench.reset(4);

  long frozen_checks = 0;
  auto frozen = [&](long clocks_low) {
    bench.controls.en = false;
    for (long i = 0; i < clocks_low; ++i) {
      bench.cycle();
      if (i >= 8 + DetectorModel::kControlStages)
        for (int half = 0; half < kHalves; ++half) {
          DetectorOutputs out = bench.output(half);
          ++frozen_checks;
          expect(report, !out.up && !out.dn, name(half), bench.edge(), "pump active with EN low");
        }
    }
    bench.controls.en = true;
  };

  bench.run(clocks(10));
  double held = b.level();
  frozen(clocks(100));
  expect(report, std::fabs(b.level() - held) <= DetectorModel::kFastInFine * 0.02 + 1e-12, "half B", bench.edge(),
         "Iq moved by more than one step while EN was low");

  for (int burst = 0; burst < 60; ++burst) {
    bench.run(std::uniform_int_distribution<int>(1, 25)(random));
    frozen(std::uniform_int_distribution<int>(1, 40)(random));
  }
  bench.run(clocks(150));
  converged(report, 1, b, bench.edge());
  report.end();
}

// EN dropped at every edge around a pulse of each gear, from before its decision edge to after the next one:
// a pulse that runs when the synchronised EN falls completes at its own length, none starts while it is low,
// the pump is still until EN returns, and the loop then resumes. Each run repeats a run with EN high up to the
// drop, so that the pulse's start and end are known.
void enable_drops(Report& report) {
  report.begin("enable_drops");
  constexpr int kPerDirection = 2;
  constexpr long kLow = 30;
  constexpr long kAfter = 60;
  constexpr int kStages = DetectorModel::kControlStages;

  std::array<std::vector<Pulse>, kHalves> planned;
  {
    Reversing a(true, kPerDirection), b(false, kPerDirection);
    Bench bench(report, a, b);
    bench.reset(4);
    bench.run(clocks(120));
    for (int half = 0; half < kHalves; ++half) planned[half] = bench.pulses(half);
  }

  // the second pulse of each gear: fast, 8, 4, 2 and 1 clocks
  const int targets[] = {1, 3, 5, 7, 9};
  const int lengths[] = {1, 8, 4, 2, 1};
  long runs = 0;
  for (int index = 0; index < 5; ++index) {
    int target = targets[index];
    for (int half = 0; half < kHalves; ++half) {
      const auto& plan = planned[half];
      bool found = int(plan.size()) > target + 1 && plan[target].end - plan[target].start == lengths[index] &&
                   plan[target].fast == (index == 0);
      expect(report, found, name(half), 0, "no pulse of " + std::to_string(lengths[index]) + " clocks to drop EN on");
    }
    if (!(int(planned[0].size()) > target + 1)) continue;

    long decision = planned[0][target].start, next_decision = planned[0][target + 1].start;
    for (long drop = decision - kStages - 2; drop <= next_decision + 1; ++drop) {
      Reversing a(true, kPerDirection), b(false, kPerDirection);
      Bench bench(report, a, b);
      bench.reset(4);
      // the cycle after edge drop - 1 moves EN, so edge `drop` samples it low and the state sees it at drop + 2
      while (bench.edge() < drop - 1) bench.cycle();
      bench.controls.en = false;
      long frozen = drop + kStages;
      long thawed = drop + kLow + kStages;
      std::array<bool, kHalves> pumping_late{};
      while (bench.edge() < drop + kLow - 1) {
        bench.cycle();
        for (int half = 0; half < kHalves; ++half) {
          const DetectorOutputs out = bench.output(half);
          if (bench.edge() >= frozen + 8 && (out.up || out.dn || out.fast)) pumping_late[half] = true;
        }
      }
      bench.controls.en = true;
      bench.run(kAfter);
      ++runs;

      for (int half = 0; half < kHalves; ++half) {
        const auto& plan = planned[half];
        const auto& seen = bench.pulses(half);
        std::string at = " (EN sampled low from edge " + std::to_string(drop) + ")";
        expect(report, !pumping_late[half], name(half), frozen + 8, "pump on 8 clocks after the synchronised EN fell" + at);

        // the pulses before the freeze are those of the run with EN high, the one running included
        size_t kept = 0;
        while (kept < plan.size() && plan[kept].start < frozen) ++kept;
        bool same = seen.size() >= kept;
        for (size_t i = 0; same && i < kept; ++i)
          same = seen[i].start == plan[i].start && seen[i].end == plan[i].end && seen[i].up == plan[i].up &&
                 seen[i].fast == plan[i].fast;
        expect(report, same, name(half), frozen, "a pulse started before the freeze did not run as with EN high" + at);

        bool started_frozen = false, resumed = false;
        for (const auto& p : seen) {
          if (p.start >= frozen && p.start < thawed) started_frozen = true;
          if (p.start >= thawed) resumed = true;
        }
        expect(report, !started_frozen, name(half), frozen, "pulse started while the synchronised EN was low" + at);
        expect(report, resumed, name(half), thawed, "no pulse after EN returned" + at);
      }
    }
  }
  expect(report, runs > 50, "bench", 0, "fewer than 50 runs with EN dropped");
  report.end();
}

// ACQ changed on each edge around the release of reset: the gear follows ACQ as sampled two edges before PRESET
// falls, and the synchroniser is cleared while RST_N is low
void acq_sync(Report& report) {
  report.begin("acq_sync");
  constexpr long kResetClocks = 6;
  for (int value = 0; value < 2; ++value) {
    for (long change = -3; change <= 4; ++change) {
      Fixed a(gap()), b(overlap());
      Bench bench(report, a, b);
      bench.controls.acq = value;
      bench.controls.rst_n = false;
      long release = bench.edge() + kResetClocks + 1;
      // ACQ as sampled on each edge, from the bench's first
      std::vector<bool> acq_at(1, value);
      while (bench.edge() < release + clocks(20)) {
        long next = bench.edge() + 1;
        bench.controls.rst_n = next >= release;
        if (next == release + change) bench.controls.acq = !value;
        acq_at.push_back(bench.controls.acq);
        bench.cycle();
      }
      for (int half = 0; half < kHalves; ++half) {
        const auto& pulses = bench.pulses(half);
        long fell = bench.preset_fell(half);
        long sampled = fell - DetectorModel::kControlStages;
        bool known = fell > 0 && sampled >= release && !pulses.empty();
        expect(report, known, name(half), bench.edge(), "no PRESET fall two edges after release, or no pulse after reset");
        if (!known) continue;
        bool fast = acq_at[sampled];
        expect(report, pulses.front().fast == fast, name(half), pulses.front().start,
               std::string("first pulse ") + (pulses.front().fast ? "fast" : "fine") + ", ACQ as synchronised was " +
                   (fast ? "high" : "low") + " (changed on edge " + std::to_string(change) + " after release)");
      }
    }
  }
  report.end();
}

// ACQ low: fine steps from the start
void fine_only(Report& report) {
  report.begin("fine_only");
  Plant a({-1.0, 0.02, 0.01, 5e-5, 2, true});
  RandomStates b(301, 0.25);
  Bench bench(report, a, b);
  bench.controls.acq = false;
  bench.reset(4);
  bench.run(clocks(300));

  for (int half = 0; half < kHalves; ++half) {
    for (const auto& pulse : bench.pulses(half))
      if (pulse.fast || pulse.size() != 1) expect(report, false, name(half), pulse.start, "coarse step with ACQ low");
    expect(report, bench.pulses(half).size() > 20, name(half), bench.edge(), "fewer than 20 steps");
  }
  converged(report, 0, a, bench.edge());
  report.end();
}

// no decision on a state sampled within 1.5 us of a pulse's end, and one at once on the first state after it
void wait_rule(Report& report) {
  report.begin("wait_rule");
  WaitProbe a(overlap(), overlap(), 0, gap());
  WaitProbe b(gap(), {true, false}, 10, overlap());
  Bench bench(report, a, b);
  bench.reset(4);
  bench.run(clocks(300));

  const int expected_wait[kHalves] = {DetectorModel::kSettleEdges + 1, DetectorModel::kSettleEdges + 1 + 10};
  for (int half = 0; half < kHalves; ++half) {
    const auto& pulses = bench.pulses(half);
    expect(report, pulses.size() > 20, name(half), bench.edge(), "fewer than 20 pulses");
    for (size_t i = 0; i < pulses.size(); ++i) {
      expect(report, pulses[i].up == (half == 0), name(half), pulses[i].start, "pulse decided on a state inside the wait");
      if (i > 0 && pulses[i - 1].end > 0)
        expect(report, pulses[i].start - pulses[i - 1].end == expected_wait[half], name(half), pulses[i].start,
               "decision " + std::to_string(pulses[i].start - pulses[i - 1].end) + " clocks after the pulse's end, expected " +
                   std::to_string(expected_wait[half]));
    }
  }
  report.end();
}

// the sequence in the directed file: clocks, RST_N, EN, ACQ and each half's state (g gap, o overlap, p or n
// for the comparator that is high alone)
void directed(Report& report, const char* path) {
  report.begin("directed");
  std::ifstream file(path);
  if (!file) {
    std::fprintf(stderr, "cannot read %s\n", path);
    std::exit(2);
  }
  Scripted a, b;
  Bench bench(report, a, b);
  std::string line;
  int steps = 0;
  while (std::getline(file, line)) {
    if (line.empty() || line[0] == '#') continue;
    std::istringstream fields(line);
    long count;
    int rst_n, en, acq;
    std::string state_a, state_b;
    if (!(fields >> count >> rst_n >> en >> acq >> state_a >> state_b) || state_a.size() != 1 || state_b.size() != 1) {
      std::fprintf(stderr, "%s: unreadable line '%s'\n", path, line.c_str());
      std::exit(2);
    }
    bench.controls = {bool(rst_n), bool(en), bool(acq)};
    a.value = state(state_a[0]);
    b.value = state(state_b[0]);
    bench.run(count);
    ++steps;
  }
  expect(report, steps > 10, "file", bench.edge(), "directed file has 10 steps or fewer");
  report.end();
}

// seeded random comparators, EN, ACQ and resets
void random_sequences(Report& report) {
  report.begin("random");
  const double change[] = {0.05, 0.2, 0.5, 0.8};
  for (unsigned seed = 1; seed <= 8; ++seed) {
    RandomStates a(1000 + seed, change[seed % 4]), b(2000 + seed, change[(seed + 1) % 4]);
    Bench bench(report, a, b);
    std::mt19937 random(seed);
    std::uniform_real_distribution<double> chance(0, 1);
    bench.reset(3);
    for (long i = 0; i < 4000; ++i) {
      if (chance(random) < 1.0 / 1200) {
        bench.controls.acq = chance(random) < 0.7;
        bench.reset(std::uniform_int_distribution<int>(1, 4)(random));
      }
      if (chance(random) < (bench.controls.en ? 1.0 / 150 : 1.0 / 15)) bench.controls.en = !bench.controls.en;
      bench.cycle();
    }
  }
  report.end();
}

// seeded random plants: the loop must settle with any ACQ, offset band, step, lag and droop
void random_plants(Report& report) {
  report.begin("random_plants");
  for (unsigned seed = 1; seed <= 12; ++seed) {
    std::mt19937 random(500 + seed);
    auto uniform = [&](double low, double high) { return std::uniform_real_distribution<double>(low, high)(random); };
    bool acq = seed % 3 != 0;
    std::array<Plant::Setting, kHalves> settings;
    for (auto& s : settings) {
      double reach = acq ? 2.3 : 0.5;
      s.start = uniform(-reach, reach);
      s.fine = uniform(0.01, 0.04);
      s.band = uniform(0.002, 0.08);
      s.droop = uniform(-s.fine / 20, s.fine / 20);
      s.lag = std::uniform_int_distribution<int>(0, 2)(random);
      s.p_high_in_band = uniform(0, 1) < 0.5;
    }
    Plant a(settings[0]), b(settings[1]);
    Bench bench(report, a, b);
    bench.controls.acq = acq;
    bench.reset(2);
    bench.run(clocks(500));
    converged(report, 0, a, bench.edge());
    converged(report, 1, b, bench.edge());
  }
  report.end();
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: pd_bench DIRECTED_FILE\n");
    return 2;
  }
  Report report;
  reset_values(report);
  acquisition(report);
  forced_fine(report);
  mixed_landing(report);
  enable(report);
  enable_drops(report);
  acq_sync(report);
  fine_only(report);
  wait_rule(report);
  directed(report, argv[1]);
  random_sequences(report);
  random_plants(report);
  std::printf("failed checks: %ld\n", report.failures());
  return 0;
}
