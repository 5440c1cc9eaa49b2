#pragma once

#include <string>
#include <vector>

#include "ibis/model.hpp"

namespace ixems::ibis {

// Ku(t) and Kd(t) of one edge, s from the input's 50% crossing
struct Switching {
    std::vector<double> time, ku, kd;
};

// Solved point by point from the edge's two waveforms into different fixtures, on a grid of step s
// over the time that both cover. At each point the current that the fixture drives into PAD equals
// Ku Ipu(VDD - V) + Kd Ipd(V) + Ipc(VDD - V) + Igc(V) + C_comp dV/dt, with the tables read back
// from the written file. Fails where the two fixtures give no independent equations.
Switching solve_switching(const Model& model, Column column, const Waveform& first, const Waveform& second,
                          double step);

// The edges that a playback deck drives: the input's 50% crossings, in s
struct PlaybackEdges {
    double rise_at = 0, fall_at = 0;
};

// A subcircuit NAME with ports pad, vdd, gnd, ku and kd: the four I-V tables as B sources with pwl
// lookups held flat beyond each table's ends, the driver tables scaled by the voltages of ku and kd,
// and C_comp as a capacitor from PAD to gnd
std::string tables_subcircuit(const Model& model, Column column, const std::string& name);

// A subcircuit NAME with ports pad, vdd and gnd that drives PAD low until the rising edge, high
// after it and low again after the falling edge, where the rising edge's coefficients end: the
// tables of tables_subcircuit (NAME_tables) with Ku and Kd as pwl sources of time.
std::string playback_subcircuit(const Model& model, Column column, const Switching& rising, const Switching& falling,
                                const PlaybackEdges& edges, const std::string& name);

}  // namespace ixems::ibis
