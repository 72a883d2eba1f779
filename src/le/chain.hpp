// Sizing of the carry path of wc_carry8: k, the number of transmission-gate
// stages between restoring inverters, the carry sense of each slice, and the
// carry-out driver for a stated load.
#pragma once

#include <string>
#include <vector>

#include "le/effort.hpp"
#include "le/gate.hpp"

namespace wc::le {

// Inputs of the sizing, read from a parameter file such as le/carry.params.
struct CarryInputs {
  std::string file;           // the parameter file, for messages
  std::string devices_file;   // per-micron device figures
  std::string inverter_file;  // CDL of the restoring inverter, also the driver's stage
  Devices devices;
  int bits = 0;
  double pass_nfet_width = 0;  // um, each transmission gate of the carry select
  double pass_pfet_width = 0;
  int sum_pass_inputs = 0;      // pass-device data inputs of the sum cell on each carry node
  int sum_inverter_inputs = 0;  // inverter inputs of the sum cell on each carry node
  double carry_out_load = 0;    // fF
};

constexpr int kMostBits = 64;

// Reads the parameter file and the device figures it names. Paths in it are
// relative to its own folder. Every line must parse and every key appear once.
CarryInputs read_inputs(const std::string& path);

// Reads per-micron device figures, lines "name = value unit".
Devices read_devices(const std::string& path);

// Elmore delay of an RC ladder: resistance i feeds node i, and each resistance
// sees every capacitance at or beyond its node. kOhm and fF give ps.
double elmore(const std::vector<double>& resistances, const std::vector<double>& capacitances);

// Elmore delay (without ln 2) of one group of the chain: a restoring inverter
// driving the carry through this many carry-select gates to the next
// inverter's input, in ps.
double group_time_constant(int gates, const CarryInputs& inputs, const Inverter& inverter);

// Elmore delay (without ln 2) of a restoring inverter driving a load in fF on
// its output, in ps. The inverter after the last bit drives the carry-out
// driver's first stage this way.
double inverter_time_constant(double load, const Inverter& inverter);

// One candidate k with its delays in ps (50 %, Elmore times ln 2 for the chain).
struct Grouping {
  int interval = 0;
  double chain = 0;  // every group, and the last bit's inverter where it restores
  int driver_stages = 0;
  double driver = 0;
  double total = 0;
};

// Each slice's role for a given k: an inverter after its carry select, and a complement carry-in.
struct Slice {
  bool restoring = false;
  bool complement = false;
};

struct CarryPath {
  int interval = 0;                  // k
  std::vector<Grouping> candidates;  // k from bits down to 1, the order of preference on a tie
  std::vector<Slice> slices;
  Taper driver;
  std::vector<double> driver_inputs;  // fF, each driver stage's input capacitance
  Effort inverter_effort;
  Inverter inverter;
};

// Restoring inverters inside the slices for a given k: one after every k
// carry-select gates short of the last bit, and one after the last bit where
// that count is odd. The count is even, so CO leaves true through the
// non-inverting driver.
int restoring_count(int bits, int interval);
std::vector<Slice> slices(int bits, int interval);

// Every k from bits down to 1 with its delays, and the path of the least total.
CarryPath size_carry_path(const CarryInputs& inputs, const cdl::Cell& inverter_cell);

// The path of one k from 1 to bits: slices, and the non-inverting driver of an
// even stage count, at least two.
CarryPath carry_path(const CarryInputs& inputs, const cdl::Cell& inverter_cell, int interval);

// The sizing as the plain text file that the slice descriptions read.
std::string describe(const CarryInputs& inputs, const CarryPath& path, const std::string& command);

}  // namespace wc::le
