// ovadder slice template: every fixed number of the row and slice template.
// All lengths are in database units of 1 nm.
#pragma once

#include <cstdint>

namespace slice {

// units
constexpr int64_t dbu_per_um = 1000;

// row
constexpr int64_t height = 3780;
constexpr int64_t m1_track_pitch = 420;
constexpr int m1_tracks = 9;

// site ovSite, one Metal2 track of the technology LEF
constexpr int64_t site_width = 480;

// Metal2 grids: technology LEF and the platform's router
constexpr int64_t m2_lef_pitch = 480;
constexpr int64_t m2_router_pitch = 420;

// adder slice: 21 LEF tracks, 24 router tracks
constexpr int64_t bit_pitch = 10080;

// an array is on the router's grid at any multiple of this x
constexpr int64_t array_x_step = 3360;

// supply rails on Metal1, centred on the cell's bottom and top edges
constexpr int64_t rail_width = 440;
constexpr int64_t vss_rail_y = 0;
constexpr int64_t vdd_rail_y = height;

// NWell: bottom edge, overhang past the top edge, and past the sides of row cells
constexpr int64_t nwell_bottom = 1820;
constexpr int64_t nwell_top_overhang = 310;
constexpr int64_t nwell_row_side_overhang = 240;

// pSD band over the PMOS region, full cell width
constexpr int64_t psd_pmos_bottom = 1820;
constexpr int64_t psd_pmos_top = 3600;

// Tie diffusion of the tap column, across the VSS rail and under the VDD rail. Each tie keeps
// its contacts on the inner side of the rail's centre line, clear of those of the flipped row
// beyond it wherever that row's taps stand.
constexpr int64_t ptap_bottom = -150;
constexpr int64_t ptap_top = 320;
constexpr int64_t ntap_bottom = 3450;
constexpr int64_t ntap_top = 3850;

// pSD around the substrate tie
constexpr int64_t psd_tie_bottom = -180;
constexpr int64_t psd_tie_top = 350;

// tap column at the left edge of every adder slice, in sites; ov_tap_1 is as wide
constexpr int tap_sites = 2;
constexpr int64_t tap_width = tap_sites * site_width;

// longest distance between ov_tap_1 columns in a row (rule LU.b is 20 um each way)
constexpr int64_t tap_spacing_max = 40000;

// carry pins on Metal1 track 4, CI at the left edge and CO at the right
constexpr int carry_track = 4;
constexpr int64_t carry_y = carry_track * m1_track_pitch;

// operand pins, each under a Metal2 router track counted from the slice origin
constexpr int pin_a_track = 6;
constexpr int pin_b_track = 12;
constexpr int pin_s_track = 20;
constexpr int64_t pin_a_x = pin_a_track * m2_router_pitch;
constexpr int64_t pin_b_x = pin_b_track * m2_router_pitch;
constexpr int64_t pin_s_x = pin_s_track * m2_router_pitch;

// the kit's x1 output stage
constexpr int64_t drive1_wn = 740;
constexpr int64_t drive1_wp = 1120;
constexpr int64_t channel_length = 130;

static_assert(height == m1_tracks * m1_track_pitch, "nine Metal1 tracks");
static_assert(bit_pitch % m2_lef_pitch == 0, "bit pitch on the LEF Metal2 grid");
static_assert(bit_pitch % m2_router_pitch == 0, "bit pitch on the router Metal2 grid");
static_assert(bit_pitch % site_width == 0, "bit pitch in whole sites");
static_assert(array_x_step % m2_lef_pitch == 0 && array_x_step % m2_router_pitch == 0,
              "array step on both grids");
static_assert(pin_s_x < bit_pitch && pin_a_x >= tap_width, "operand pins inside the slice");

}  // namespace slice
