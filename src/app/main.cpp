// weft, the weft-carry cell generator
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench/chain.hpp"
#include "cdl/cdl.hpp"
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
               "  weft chain-read OUT LOG...        write each k's delays and the best k from the decks' logs\n"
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
