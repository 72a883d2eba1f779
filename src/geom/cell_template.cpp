#include "geom/cell_template.hpp"

#include <sstream>

namespace wc::geom::cell_template {

namespace {

void need(std::vector<std::string>& problems, const char* what, Coord have, const Rules& rules,
          const std::string& rule) {
  const Coord want = rules[rule];
  if (have < want) {
    std::ostringstream message;
    message << what << ": " << have << " < " << want << " (" << rule << ")";
    problems.push_back(message.str());
  }
}

void minimal(std::vector<std::string>& problems, const char* what, Coord one_less, Coord want) {
  if (one_less >= want) problems.push_back(std::string(what) + ": one step less would also hold");
}

}  // namespace

std::vector<std::string> audit(const Rules& rules) {
  std::vector<std::string> problems;
  const Tier& t0 = kTiers[0];
  const Tier& t1 = kTiers[1];
  const Tier& t2 = kTiers[2];
  const Tier& t3 = kTiers[3];

  // Tiers and rails
  need(problems, "tier 0 to tier 1 diffusion", t1.bottom - t0.top, rules, "difftap.3");
  need(problems, "tier 2 to tier 3 diffusion", t3.bottom - t2.top, rules, "difftap.3");
  need(problems, "tier 0 li1 to tier 1 li1", t1.li_bottom - t0.li_top, rules, "li.3");
  need(problems, "tier 2 li1 to tier 3 li1", t3.li_bottom - t2.li_top, rules, "li.3");
  need(problems, "end caps across the ground edge", 2 * (t0.bottom - kEndCap), rules, "poly.2");
  need(problems, "end caps across the power edge", 2 * (kHeight - t3.top - kEndCap), rules, "poly.2");
  need(problems, "diffusion across the ground edge", 2 * t0.bottom, rules, "difftap.3");
  need(problems, "tier 0 li1 to a flipped neighbour's ground column", t0.li_bottom - kContactHalf, rules, "li.3");
  need(problems, "tier 3 li1 to a flipped neighbour's power column", kHeight - kContactHalf - t3.li_top, rules, "li.3");
  need(problems, "n-well to tier 1", kWellBottom - t1.top, rules, "difftap.9");
  need(problems, "n-well around tier 2", t2.bottom - kWellBottom, rules, "difftap.8");
  need(problems, "n-well height", kWellTop - kWellBottom, rules, "nwell.1");
  for (const Tier& tier : kTiers) {
    need(problems, "tier height", tier.top - tier.bottom, rules, "difftap.2");
    need(problems, "li1 below the lowest contact", tier.bottom + kContactInset - tier.li_bottom, rules, "li.5");
    need(problems, "li1 above the highest contact", tier.li_top - (tier.top - kContactInset), rules, "li.5");
  }

  // Channel row
  need(problems, "poly contact to tier 1", kPolyContact.y0 - t1.top, rules, "licon.14");
  need(problems, "poly contact to tier 2", t2.bottom - kPolyContact.y1, rules, "licon.14");
  need(problems, "poly head to tier 1", kPolyHead.y0 - t1.top, rules, "poly.4");
  need(problems, "poly head to tier 2", t2.bottom - kPolyHead.y1, rules, "poly.4");
  need(problems, "pad to tier 1 li1", kContactPad.y0 - t1.li_top, rules, "li.3");
  need(problems, "pad to tier 2 li1", t2.li_bottom - kContactPad.y1, rules, "li.3");
  need(problems, "poly head around its contact", kPolyContact.y0 - kPolyHead.y0, rules, "licon.8");
  need(problems, "poly head along its contact", kPolyContact.x0 - kPolyHead.x0, rules, "licon.8a");
  need(problems, "pad along its contact", kPolyContact.y0 - kContactPad.y0, rules, "li.5");
  need(problems, "pad area", kContactPad.width() * kContactPad.height(), rules, "li.6");

  // Columns
  need(problems, "contact column to gate", gate_x(0) - kGateHalf - boundary_x(0) - kContactHalf, rules, "licon.11");
  need(problems, "diffusion past the gate", gate_x(0) - kGateHalf - (boundary_x(0) - kDiffusionEnd), rules, "poly.7");
  need(problems, "diffusion around a contact", kDiffusionEnd - kContactHalf, rules, "licon.5a");
  need(problems, "gate length", 2 * kGateHalf, rules, "poly.1a");
  need(problems, "contact pitch", kContactPitch - 2 * kContactHalf, rules, "licon.2");
  if (2 * kSideMargin < rules["difftap.3"]) problems.push_back("side margin below half of difftap.3");
  const auto island_gap = [](int columns) { return kSite * (columns - 1) - 2 * kDiffusionEnd; };
  need(problems, "island break", island_gap(kBreakColumns), rules, "difftap.3");
  minimal(problems, "island break", island_gap(kBreakColumns - 1), rules["difftap.3"]);
  const auto head_gap = [](int half_sites) { return kHalfSite * half_sites - kPolyHead.width(); };
  need(problems, "poly heads of two gate nets", head_gap(kPadSeparation), rules, "poly.2");
  minimal(problems, "poly heads of two gate nets", head_gap(kPadSeparation - 1), rules["poly.2"]);
  const auto head_line_gap = [](int half_sites) { return kHalfSite * half_sites - kPolyHead.x1 - kGateHalf; };
  need(problems, "poly head to another net's gate", head_line_gap(kPadToGate), rules, "poly.2");
  minimal(problems, "poly head to another net's gate", head_line_gap(kPadToGate - 1), rules["poly.2"]);
  need(problems, "gate lines of two nets", kSite - 2 * kGateHalf, rules, "poly.2");
  const auto pad_gap = [](int half_sites) { return kHalfSite * half_sites - kContactPad.x1 - kContactHalf; };
  need(problems, "pad to another net's column", pad_gap(kPadToColumn), rules, "li.3");
  minimal(problems, "pad to another net's column", pad_gap(kPadToColumn - 1), rules["li.3"]);
  const auto wire_gap = [](int half_sites) { return kHalfSite * half_sites - 2 * kTrackEnd; };
  need(problems, "two wires on one track", wire_gap(kTrackSeparation), rules, "m1.2");
  minimal(problems, "two wires on one track", wire_gap(kTrackSeparation - 1), rules["m1.2"]);
  need(problems, "landing on an input pad to another net's wire", wire_gap(kPinAccess), rules, "m1.2");
  minimal(problems, "landing on an input pad to another net's wire", wire_gap(kPinAccess - 1), rules["m1.2"]);

  // Tracks
  need(problems, "wire around its via", kTrackHalf - kContactHalf, rules, "m1.4");
  need(problems, "wire past its end via", kTrackEnd - kContactHalf, rules, "m1.5");
  need(problems, "wire area", (2 * kTrackEnd + kHalfSite) * 2 * kTrackHalf, rules, "m1.6");
  need(problems, "lowest track to the ground rail", track_y(kSignalTracks.front().track) - kTrackHalf - kGroundRail.y1,
       rules, "m1.2");
  need(problems, "highest track to the power rail", kPowerRail.y0 - track_y(kSignalTracks.back().track) - kTrackHalf,
       rules, "m1.2");
  for (std::size_t i = 0; i + 1 < kSignalTracks.size(); ++i)
    need(problems, "neighbouring signal tracks",
         track_y(kSignalTracks[i + 1].track) - track_y(kSignalTracks[i].track) - 2 * kTrackHalf, rules, "m1.2");
  for (const SignalTrack& track : kSignalTracks) {
    const Coord via_low = track_y(track.track) - kContactHalf;
    const Coord via_high = track_y(track.track) + kContactHalf;
    const bool inside = via_low >= kColumnSegments[track.segment_low].bottom &&
                        via_high <= kColumnSegments[track.segment_high].top;
    if (!inside) problems.push_back("track " + std::to_string(track.track) + " via outside its segments' li1");
  }
  for (int segment = 0; segment + 1 < kSegments; ++segment)
    need(problems, "li1 segments of two nets", kColumnSegments[segment + 1].bottom - kColumnSegments[segment].top, rules,
         "li.3");
  return problems;
}

}  // namespace wc::geom::cell_template
