// The bit-slice cell template: 5.44 um tall, 16 tracks of 0.34 um, sites of
// 0.46 um, two device tiers in each half. All values are database units.
#pragma once

#include <array>
#include <string>
#include <vector>

#include "geom/geom.hpp"

namespace wc::geom::cell_template {

constexpr Coord kSite = 92;        // SITE wc_bit width, 0.46 um
constexpr Coord kHalfSite = 46;    // grid of gate and contact positions
constexpr Coord kHeight = 1088;    // 5.44 um
constexpr Coord kTrackPitch = 68;  // 0.34 um
constexpr int kTracks = 16;
constexpr Coord track_y(int track) { return 34 + kTrackPitch * track; }

// Supply rails on met1, 0.48 um wide, centred on both edges.
constexpr Rect kGroundRail{0, -48, 0, 48};   // x filled in by the cell width
constexpr Rect kPowerRail{0, 1040, 0, 1136};
// mcon rows on the rails
constexpr Coord kGroundViaY = 0;
constexpr Coord kPowerViaY = kHeight;

// n-well: from this edge up, past the top edge, and past both sides.
constexpr Coord kWellBottom = 450;
constexpr Coord kWellTop = kHeight + 38;
constexpr Coord kWellSide = 38;

// Device tiers: 0 and 1 hold nfets, 2 and 3 hold pfets. A device is drawn
// against the tier's edge next to the channel, so tiers 0 and 1 align at the
// top and tiers 2 and 3 at the bottom.
struct Tier {
  Coord bottom, top;        // diffusion band
  Coord li_bottom, li_top;  // reach of a contact column's li1 in this tier
  bool pfet;
  bool align_top;
};
constexpr std::array<Tier, 4> kTiers{{
    {56, 186, 52, 190, false, true},
    {240, 370, 236, 374, false, true},
    {513, 713, 509, 717, true, false},
    {767, 967, 763, 1008, true, false},
}};
constexpr Coord tier_limit(int tier) { return kTiers[tier].top - kTiers[tier].bottom; }

// The channel between tiers 1 and 2 holds one row of poly contacts on track 6.
constexpr int kChannelTrack = 6;
constexpr Coord kChannelY = track_y(kChannelTrack);
constexpr Rect kPolyContact{-17, kChannelY - 17, 17, kChannelY + 17};
constexpr Rect kPolyHead{-33, kChannelY - 27, 33, kChannelY + 27};
constexpr Rect kContactPad{-17, kChannelY - 33, 17, kChannelY + 33};

// Horizontal geometry of a device in column j: gate centre 46 + 92 j, contact
// columns on the site edges 92 j and 92 (j + 1).
constexpr Coord gate_x(int column) { return kHalfSite + kSite * column; }
constexpr Coord boundary_x(int boundary) { return kSite * boundary; }
constexpr Coord kGateHalf = 15;        // poly.1a 0.15 um
constexpr Coord kContactHalf = 17;     // licon.1 0.17 um
constexpr Coord kDiffusionEnd = 25;    // contact half plus licon.5a 0.04 um
constexpr Coord kEndCap = 26;          // poly.8 0.13 um
constexpr Coord kContactInset = 12;    // licon.5c 0.06 um along the diffusion
constexpr Coord kContactPitch = 68;    // licon.1 plus licon.2

// li1 of a contact column runs through five segments at its site edge: the
// li1 bands of tiers 0 and 1, the channel, and the bands of tiers 2 and 3. A
// column covers a run of them, from its lowest to its highest segment, and
// one site edge holds at most one net in each segment. The channel segment is
// the channel track's via, so a column that stops there keeps li.3 from a
// column of the facing tier.
constexpr int kSegments = 5;
constexpr int kChannelSegment = 2;
struct Segment {
  Coord bottom, top;
};
constexpr std::array<Segment, kSegments> kColumnSegments{{
    {kTiers[0].li_bottom, kTiers[0].li_top},
    {kTiers[1].li_bottom, kTiers[1].li_top},
    {kChannelY - kContactHalf, kChannelY + kContactHalf},
    {kTiers[2].li_bottom, kTiers[2].li_top},
    {kTiers[3].li_bottom, kTiers[3].li_top},
}};
constexpr int segment_of_tier(int tier) { return tier < 2 ? tier : tier + 1; }

// Signal tracks for met1 routing: the even tracks between the rails. Each
// entry names the lowest and highest segment that a contact column must cover
// to put a via on the track.
struct SignalTrack {
  int track;
  int segment_low, segment_high;
};
constexpr std::array<SignalTrack, 7> kSignalTracks{{
    {2, 0, 0}, {4, 1, 1}, {6, 2, 2}, {8, 3, 3}, {10, 3, 4}, {12, 4, 4}, {14, 4, 4},
}};

// met1 on a track: 0.23 um tall at its vias (m1.4), ends 0.06 um past them (m1.5).
constexpr Coord kTrackHalf = 23;
constexpr Coord kTrackEnd = 29;

// Distances the placer keeps, in half sites, with the rule that sets each.
constexpr int kBreakColumns = 3;       // difftap.3 between islands
constexpr int kPadSeparation = 3;      // poly.2 between poly heads of two gate nets
constexpr int kPadToGate = 2;          // poly.2 between a poly head and another net's gate line
constexpr int kPadToColumn = 2;        // li.3 between a pad and another net's contact column
constexpr int kTrackSeparation = 2;    // m1.2 between two wires on one track
constexpr int kPinAccess = 2;          // m1.2 between a via landing on an input pad and another net's wire

// nsdm and psdm reach 0.125 um past the diffusion or tap that they implant.
constexpr Coord kImplantEnclosure = 25;

// Diffusion must stay half of difftap.3 inside the cell sides.
constexpr Coord kSideMargin = 27;

// Each template distance against the kit's rules; empty when all hold.
std::vector<std::string> audit(const Rules& rules);

}  // namespace wc::geom::cell_template
