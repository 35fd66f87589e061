// Readings of one waveform: crossings, levels and charge.
#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace wave {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// value at t, linear between points
double at(const std::vector<double>& time, const std::vector<double>& y, double t);

// Time of the first or last crossing of `level` in the given direction inside [from, to]. The
// bracketing pair is refined on the cubic through its four nearest points, because the solver's
// points are tens of ps apart on a fast edge and a straight line between them misplaces 20% and 80%.
std::optional<double> crossing(const std::vector<double>& time, const std::vector<double>& y, double level,
                               bool rising, double from, double to, bool last);

// trapezoidal integral of y over [from, to]
double integral(const std::vector<double>& time, const std::vector<double>& y, double from, double to);

// What a source delivered over [from, to] beyond its standing current. The standing current is the
// mean over the window's last quarter (2 ns at most), never the last sample: the trapezoidal rule
// leaves a current that changes sign at every step after a fast edge, as large as 0.5 uA on a
// 1 fF load with 100 ps steps, while its charge stays right.
double excess(const std::vector<double>& time, const std::vector<double>& y, double from, double to);

// The moment from which y stays within `band` of `final`, searched from `from`: `from` itself when
// it never leaves the band, otherwise where it last enters it, linear between points. Throws when y
// ends outside the band.
double settled(const std::vector<double>& time, const std::vector<double>& y, double final, double band, double from);

// The moment from which y moves no faster than `rate` (V/s), searched from `from`: `from` itself
// when it never does, otherwise the end of the last step between points, of 1 ps or more, that is
// faster.
double still(const std::vector<double>& time, const std::vector<double>& y, double rate, double from);

// One output edge after an input edge that starts at `from`; the next input edge starts at `to`.
struct Edge {
    double delay;  // from the input's 50% at `mid` to the output's last 50% crossing
    double slew;   // 20% to 80%, around that crossing
};

// Throws wave::Error when the output is not at its old level at `from`, never crosses 50% the
// right way before `to`, or has not settled within 10% of its new rail by `to`. An edge is never
// taken from a later window.
Edge edge(const std::vector<double>& time, const std::vector<double>& y, bool rising, double vdd, double from,
          double mid, double to);

}  // namespace wave
