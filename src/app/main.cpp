// weft, the weft-carry cell generator
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench/chain.hpp"
#include "cdl/cdl.hpp"
#include "char/cell.hpp"
#include "char/deck.hpp"
#include "char/fit.hpp"
#include "char/grid.hpp"
#include "char/liberty.hpp"
#include "char/measure.hpp"
#include "char/specify.hpp"
#include "char/writer.hpp"
#include "char/datasheet.hpp"
#include "check/check.hpp"
#include "geom/cell_template.hpp"
#include "le/chain.hpp"
#include "place/layout.hpp"
#include "place/model.hpp"
#include "place/solution.hpp"
#include "place/tap.hpp"
#include "slice/layout.hpp"
#include "slice/netlist.hpp"
#include "slice/slice.hpp"

namespace {

int usage() {
  std::cerr << "usage:\n"
               "  weft bound CELL.cdl               print the lower bound on the width in sites\n"
               "  weft model CELL.cdl SMT2 LP SITES write the placer model in both formats within SITES\n"
               "  weft layout CELL.cdl SOLUTION MAG draw the placed cell\n"
               "  weft check CELL.cdl SOLUTION      prove the placement apart from the model\n"
               "  weft tap CELL.cdl MAG             draw the tap cell\n"
               "  weft audit                        hold the template against the kit's rules\n"
               "  weft effort PARAMS CELL.cdl       print g and p of every input by the lecture's rules\n"
               "  weft le PARAMS OUT                write the carry path's sizing\n"
               "  weft chain-deck PARAMS K LIMITS CORNER OUT\n"
               "                                    write the chain bench's deck of one k at the limits\n"
               "                                    file's corner of that name\n"
               "  weft char-deck CHAR GRID LIMITS CORNER JOB NETLIST OUT\n"
               "                                    write the characteriser's deck of one job (arcN,\n"
               "                                    capacitance or leakage) of a cell at a corner\n"
               "  weft liberty LIMITS CORNER GRID EXTRACTED RUNS LEF OUT CHAR...\n"
               "                                    write the Liberty of the described cells at a corner\n"
               "                                    from the logs RUNS/CELL/JOB/run.out\n"
               "  weft datasheet CELL COUNTERPART OUT\n"
               "                                    write the datasheet of a characterised cell beside the\n"
               "                                    kit's COUNTERPART, from lib/, char/, datasheets/CELL.effort,\n"
               "                                    le/devices.txt and the runs under build/char\n"
               "  weft chain-read OUT LOG...        write each k's delays and the best k from the decks' logs\n"
               "  weft read-liberty LIB             print each cell's area, pins, timing groups and leakage\n"
               "                                    states as the Liberty reader finds them\n"
               "  weft specify LIB GRID MODEL OUT   write the Verilog model MODEL with a specify path for each\n"
               "                                    timing group of its cell in LIB, at the grid's specify point\n"
               "  weft fit LIB GRID TAU_PS CELL OUT write the fit of d = tau (g h + p) to each input of CELL in\n"
               "                                    LIB along the grid's fit loads, and the held-out error\n"
               "  weft slice SLICE CDL MAG LEF OUT  draw a slice over its leaf cells, whose views lie in the\n"
               "                                    folders CDL, MAG and LEF; OUT ends in .mag or .cdl\n"
               "  weft block NAME PATH BITS CDL MAG LEF OUT SLICE...\n"
               "                                    stack the first BITS slices of the carry path file PATH,\n"
               "                                    and the driver slice if one is given; OUT as above\n";
  return 2;
}

// A search bound in sites, a whole number up to the generator's widest
int sites_of(const std::string& text) {
  const std::string most = std::to_string(wc::place::kMostSites);
  if (text.empty() || text.size() > most.size() || text.find_first_not_of("0123456789") != std::string::npos ||
      std::stoi(text) > wc::place::kMostSites)
    throw std::runtime_error("the search bound '" + text + "' is not a whole number of sites up to " + most);
  return std::stoi(text);
}

// k of the chain bench, a whole number; the carry path refuses one outside 1 to bits
int interval_of(const std::string& text) {
  if (text.empty() || text.size() > 2 || text.find_first_not_of("0123456789") != std::string::npos)
    throw std::runtime_error("k = '" + text + "' is not a whole number");
  return std::stoi(text);
}

// Bits of a block, a whole number from 1 to 64
int bits_of(const std::string& text) {
  if (text.empty() || text.size() > 2 || text.find_first_not_of("0123456789") != std::string::npos ||
      std::stoi(text) < 1 || std::stoi(text) > 64)
    throw std::runtime_error("bits '" + text + "' is not a whole number from 1 to 64");
  return std::stoi(text);
}

bool ends_with(const std::string& text, const std::string& end) {
  return text.size() >= end.size() && text.compare(text.size() - end.size(), end.size(), end) == 0;
}

// The kit's root folder, from PDK_ROOT as the Makefile passes it
std::string pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  if (root == nullptr || *root == '\0') throw std::runtime_error("PDK_ROOT is not set");
  return root;
}

// The cell line of a characterisation description, which names the netlist's .subckt
std::string cell_of_description(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error(path + ": cannot open the description");
  for (std::string line; std::getline(file, line);) {
    std::istringstream words(line);
    std::string keyword, name;
    if (words >> keyword >> name && keyword == "cell") return name;
  }
  throw std::runtime_error(path + ": no cell line");
}

// tau in ps from the device figures' line "tau = X ps"
double tau_of_devices(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error(path + ": cannot open the device figures");
  for (std::string line; std::getline(file, line);) {
    std::istringstream words(line);
    std::string name, equals, value, unit;
    if (words >> name >> equals >> value >> unit && name == "tau" && equals == "=" && unit == "ps")
      return wc::liberty::tau_of(value);
  }
  throw std::runtime_error(path + ": no line tau = X ps");
}

// The library's tap, which every slice holds
const char* const kTap = "wc_tap";

}  // namespace

int main(int argc, char** argv) {
  const std::vector<std::string> args(argv + 1, argv + argc);
  if (args.empty()) return usage();
  const std::string& command = args[0];
  try {
    if (command == "bound" && args.size() == 2) {
      std::cout << wc::place::lower_bound(wc::cdl::read(args[1])) << '\n';
      return 0;
    }
    if (command == "model" && args.size() == 5) {
      const wc::cdl::Cell cell = wc::cdl::read(args[1]);
      const int sites = sites_of(args[4]);
      const wc::place::LinearModel model = wc::place::build(cell, sites);
      wc::geom::write_file(args[2], model.smt2());
      wc::geom::write_file(args[3], model.lp());
      std::cout << cell.name << ": " << model.size() << " variables, " << model.constraints().size()
                << " constraints within " << sites << " sites\n";
      return 0;
    }
    if (command == "layout" && args.size() == 4) {
      const wc::cdl::Cell cell = wc::cdl::read(args[1]);
      const wc::place::Placement placement = wc::place::decode(cell, wc::place::read_solution(args[2]));
      wc::geom::write_file(args[3], wc::place::draw(cell, placement).text());
      return 0;
    }
    if (command == "check" && args.size() == 3) {
      const wc::cdl::Cell cell = wc::cdl::read(args[1]);
      const wc::check::Report report = wc::check::check_file(cell, args[2], wc::geom::Rules::kit());
      for (const std::string& line : report.faults) std::cout << cell.name << ": " << line << '\n';
      std::cout << cell.name << ": " << (report.faults.empty() ? "placement proved" : "placement refused") << '\n';
      return report.faults.empty() ? 0 : 1;
    }
    if (command == "tap" && args.size() == 3) {
      const wc::cdl::Cell cell = wc::cdl::read(args[1]);
      wc::geom::write_file(args[2], wc::place::draw_tap(cell).text());
      return 0;
    }
    if (command == "audit" && args.size() == 1) {
      const auto problems = wc::geom::cell_template::audit(wc::geom::Rules::kit());
      for (const std::string& line : problems) std::cout << "template: " << line << '\n';
      std::cout << "template: " << (problems.empty() ? "every distance meets its rule" : "rule broken") << '\n';
      return problems.empty() ? 0 : 1;
    }
    if (command == "effort" && args.size() == 3) {
      const wc::le::CarryInputs inputs = wc::le::read_inputs(args[1]);
      const wc::cdl::Cell cell = wc::cdl::read(args[2]);
      const wc::cdl::Cell driver = wc::cdl::read(inputs.inverter_file);
      std::cout << "# " << cell.name << ": g and p of each input, by output edge, normalised to tau "
                << inputs.devices.tau() << " ps; a driven input has " << driver.name << " at its pin\n"
                << "# generated by `weft effort " << args[1] << " " << args[2] << "` (src/le)\n";
      for (const wc::le::Effort& effort : wc::le::efforts(cell, inputs.devices, driver))
        std::cout << effort.input << " " << effort.output << (effort.driven ? " driven" : " gate") << " g_rise "
                  << effort.logical_effort[wc::le::rise] << " g_fall " << effort.logical_effort[wc::le::fall]
                  << " p_rise " << effort.parasitic_delay[wc::le::rise] << " p_fall "
                  << effort.parasitic_delay[wc::le::fall] << " g " << effort.mean_logical_effort() << " p "
                  << effort.mean_parasitic_delay() << '\n';
      return 0;
    }
    if (command == "le" && args.size() == 3) {
      const wc::le::CarryInputs inputs = wc::le::read_inputs(args[1]);
      const wc::le::CarryPath path = wc::le::size_carry_path(inputs, wc::cdl::read(inputs.inverter_file));
      wc::geom::write_file(args[2], wc::le::describe(inputs, path, "weft le " + args[1] + " OUT"));
      std::cout << "carry path: k = " << path.interval << ", driver of " << path.driver.stages << " stages\n";
      return 0;
    }
    if (command == "chain-deck" && args.size() == 6) {
      const wc::le::CarryInputs inputs = wc::le::read_inputs(args[1]);
      const int interval = interval_of(args[2]);
      const wc::bench::Corner corner = wc::bench::read_corner(args[3], args[4]);
      const std::string deck = wc::bench::chain_deck(
          inputs, wc::cdl::read(inputs.inverter_file), interval, corner,
          "weft chain-deck " + args[1] + " " + args[2] + " " + args[3] + " " + args[4] + " OUT");
      wc::geom::write_file(args[5], deck);
      return 0;
    }
    if (command == "char-deck" && args.size() == 8) {
      const wc::characterisation::Description description = wc::characterisation::read_description(
          args[1], wc::characterisation::subckt_ports(args[6], cell_of_description(args[1])));
      const wc::characterisation::Grid grid = wc::characterisation::read_grid(args[2]);
      const wc::bench::Corner corner = wc::bench::read_corner(args[3], args[4]);
      const wc::characterisation::Job job = wc::characterisation::parse_job(args[5]);
      wc::geom::write_file(args[7], wc::characterisation::deck(description, grid, corner, job, args[6], pdk_root()));
      return 0;
    }
    if (command == "liberty" && args.size() >= 9) {
      namespace characterisation = wc::characterisation;
      const wc::bench::Corner corner = wc::bench::read_corner(args[1], args[2]);
      const characterisation::Grid grid = characterisation::read_grid(args[3]);
      const std::string &extracted = args[4], &runs = args[5], &lef = args[6];
      std::vector<characterisation::CellResult> cells;
      std::string described;
      for (std::size_t i = 8; i < args.size(); ++i) {
        const std::string cell = cell_of_description(args[i]);
        const std::string netlist = extracted + "/" + cell + ".spice";
        characterisation::CellResult result;
        result.description = characterisation::read_description(args[i], characterisation::subckt_ports(netlist, cell));
        result.area = characterisation::lef_area(lef + "/" + cell + ".lef");
        const std::string folder = runs + "/" + cell + "/";
        for (std::size_t arc = 0; arc < result.description.arcs.size(); ++arc) {
          const std::string log = folder + "arc" + std::to_string(arc) + "/run.out";
          result.arcs.push_back(characterisation::read_arc_log(characterisation::read_text(log), log, result.description,
                                                               static_cast<int>(arc), grid, corner));
        }
        const std::string capacitance = folder + "capacitance/run.out", leakage = folder + "leakage/run.out";
        result.capacitances = characterisation::read_capacitance_log(characterisation::read_text(capacitance), capacitance,
                                                                     result.description, corner);
        result.leakages = characterisation::read_leakage_log(characterisation::read_text(leakage), leakage,
                                                             result.description, corner);
        cells.push_back(result);
        described += " " + args[i];
      }
      wc::geom::write_file(args[7], characterisation::liberty(cells, grid, corner,
                                                              "`weft liberty " + args[1] + " " + args[2] + " " + args[3] +
                                                                  " " + extracted + " " + runs + " " + lef + " OUT" +
                                                                  described + "`"));
      return 0;
    }
    if (command == "datasheet" && args.size() == 4) {
      namespace characterisation = wc::characterisation;
      const std::string &cell = args[1], &counterpart = args[2];
      characterisation::DatasheetInputs inputs;
      inputs.cell = cell;
      inputs.counterpart = counterpart;
      inputs.command = "weft datasheet " + cell + " " + counterpart + " OUT";
      const std::string schematic = "cells/" + cell + ".cdl";
      inputs.summary = characterisation::schematic_summary(characterisation::read_text(schematic), cell, schematic);
      const std::string netlist = "build/extracted/" + cell + ".spice";
      const std::string counterpart_netlist = "build/extracted/" + counterpart + ".spice";
      inputs.description =
          characterisation::read_description("char/" + cell + ".char", characterisation::subckt_ports(netlist, cell));
      const characterisation::Description counterpart_description = characterisation::read_description(
          "char/kit/" + counterpart + ".char", characterisation::subckt_ports(counterpart_netlist, counterpart));
      inputs.area = characterisation::lef_area("lef/" + cell + ".lef");
      inputs.counterpart_area =
          characterisation::lef_area(pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef", counterpart);
      inputs.tau_ps = tau_of_devices("le/devices.txt");
      inputs.effort_file = "datasheets/" + cell + ".effort";
      inputs.hand = characterisation::read_effort(characterisation::read_text(inputs.effort_file), inputs.effort_file);
      const characterisation::Grid grid = characterisation::read_grid("char/grid.txt");
      inputs.fit_slew_ns = grid.slews.at(grid.fit_slew);
      const std::string limits = "signoff/carry.limits.toml";
      for (const wc::bench::Corner& corner :
           wc::bench::parse_corners(characterisation::read_text(limits), limits)) {
        characterisation::CornerFigures figures;
        figures.corner = corner.name;
        figures.library_file = "lib/wc_" + corner.name + ".lib";
        figures.library = wc::liberty::read(figures.library_file);
        figures.fit = wc::liberty::fit_cell(figures.library, cell, grid, inputs.tau_ps);
        const std::string runs = "build/char/" + corner.name + "/";
        figures.leakage_log = runs + cell + "/leakage/run.out";
        figures.counterpart_leakage_log = runs + counterpart + "/leakage/run.out";
        figures.counterpart_capacitance_log = runs + counterpart + "/capacitance/run.out";
        figures.leakages = characterisation::read_leakage_log(characterisation::read_text(figures.leakage_log),
                                                              figures.leakage_log, inputs.description, corner);
        figures.counterpart_leakages = characterisation::read_leakage_log(
            characterisation::read_text(figures.counterpart_leakage_log), figures.counterpart_leakage_log,
            counterpart_description, corner);
        figures.counterpart_capacitances = characterisation::read_capacitance_log(
            characterisation::read_text(figures.counterpart_capacitance_log), figures.counterpart_capacitance_log,
            counterpart_description, corner);
        inputs.corners.push_back(figures);
      }
      wc::geom::write_file(args[3], characterisation::datasheet(inputs));
      return 0;
    }
    if (command == "chain-read" && args.size() >= 3) {
      std::vector<wc::bench::ChainDelay> delays;
      std::string logs;
      for (std::size_t i = 2; i < args.size(); ++i) {
        delays.push_back(wc::bench::read_chain_log_file(args[i]));
        logs += " " + args[i];
      }
      const std::string text = wc::bench::summary(
          delays, "Chain bench, written by `weft chain-read OUT LOG...` (src/bench) from" + logs +
                      ". CI to CO in ps for each k, and the k of least mean.");
      wc::geom::write_file(args[1], text);
      std::cout << text;
      return 0;
    }
    if (command == "read-liberty" && args.size() == 2) {
      std::cout << wc::liberty::summary(wc::liberty::read(args[1]));
      return 0;
    }
    if (command == "specify" && args.size() == 5) {
      const wc::liberty::Library library = wc::liberty::read(args[1]);
      const wc::characterisation::Grid grid = wc::characterisation::read_grid(args[2]);
      wc::geom::write_file(args[4], wc::liberty::specified_model_file(
                                        library, grid, args[3],
                                        "weft specify " + args[1] + " " + args[2] + " " + args[3] + " OUT"));
      return 0;
    }
    if (command == "fit" && args.size() == 6) {
      const wc::liberty::Library library = wc::liberty::read(args[1]);
      const wc::characterisation::Grid grid = wc::characterisation::read_grid(args[2]);
      const double tau = wc::liberty::tau_of(args[3]);
      const wc::liberty::CellFit fit = wc::liberty::fit_cell(library, args[4], grid, tau);
      wc::geom::write_file(args[5], wc::liberty::describe(fit, library, grid, tau,
                                                          "weft fit " + args[1] + " " + args[2] + " " + args[3] +
                                                              " " + args[4] + " OUT"));
      std::cout << fit.cell << ": heldout_err_pct " << fit.heldout_error_pct() << '\n';
      return 0;
    }
    if (command == "slice" && args.size() == 6) {
      const wc::slice::Description description = wc::slice::read(args[1]);
      const auto leaves = wc::slice::read_leaves(description, {args[2], args[3], args[4]});
      const std::string& out = args[5];
      if (ends_with(out, ".mag")) {
        wc::geom::write_file(out, wc::slice::draw_slice(description, leaves, kTap).mag.text());
      } else if (ends_with(out, ".cdl")) {
        wc::slice::check(description, leaves, kTap);
        wc::geom::write_file(out, wc::slice::slice_netlist(description, leaves, "weft slice " + args[1] + " CDL MAG LEF OUT"));
      } else {
        throw std::runtime_error("the output " + out + " ends in neither .mag nor .cdl");
      }
      return 0;
    }
    if (command == "block" && args.size() >= 9) {
      const std::vector<wc::slice::BitRole> roles = wc::slice::read_carry_path(args[2], bits_of(args[3]));
      std::vector<wc::slice::Description> descriptions;
      std::map<std::string, wc::slice::Leaf> leaves;
      std::string files;
      for (std::size_t i = 8; i < args.size(); ++i) {
        descriptions.push_back(wc::slice::read(args[i]));
        leaves.merge(wc::slice::read_leaves(descriptions.back(), {args[4], args[5], args[6]}));
        files += " " + args[i];
      }
      const std::string& out = args[7];
      if (ends_with(out, ".mag")) {
        wc::geom::write_file(out, wc::slice::draw_block(args[1], roles, descriptions, leaves, kTap).text());
      } else if (ends_with(out, ".cdl")) {
        wc::slice::plan_block(roles, descriptions, leaves);
        wc::geom::write_file(out, wc::slice::block_netlist(args[1], roles, descriptions,
                                                           "weft block " + args[1] + " " + args[2] + " " + args[3] +
                                                               " CDL MAG LEF OUT" + files));
      } else {
        throw std::runtime_error("the output " + out + " ends in neither .mag nor .cdl");
      }
      return 0;
    }
  } catch (const std::exception& e) {
    std::cerr << "weft " << command << ": " << e.what() << '\n';
    return 1;
  }
  return usage();
}
