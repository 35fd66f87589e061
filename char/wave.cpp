#include "wave.h"

#include <algorithm>
#include <cmath>

namespace wave {

namespace {

// index of the last point at or before t
size_t below(const std::vector<double>& time, double t) {
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    return upper == time.begin() ? 0 : static_cast<size_t>(upper - time.begin()) - 1;
}

double cubic_root(const std::vector<double>& time, const std::vector<double>& y, size_t j, double level, bool rising) {
    double lo = time[j], hi = time[j + 1];
    if (j == 0 || j + 2 >= time.size()) return lo + (level - y[j]) * (hi - lo) / (y[j + 1] - y[j]);
    const double* ts = &time[j - 1];
    const double* ys = &y[j - 1];
    auto value = [&](double t) {
        double sum = 0;
        for (int i = 0; i < 4; ++i) {
            double weight = 1;
            for (int k = 0; k < 4; ++k)
                if (k != i) weight *= (t - ts[k]) / (ts[i] - ts[k]);
            sum += ys[i] * weight;
        }
        return sum - level;
    };
    for (int step = 0; step < 60; ++step) {
        double mid = 0.5 * (lo + hi);
        if ((value(mid) < 0) == rising) lo = mid;
        else hi = mid;
    }
    return 0.5 * (lo + hi);
}

}  // namespace

double at(const std::vector<double>& time, const std::vector<double>& y, double t) {
    if (time.empty() || time.size() != y.size()) throw Error("no waveform to read");
    if (t <= time.front()) return y.front();
    if (t >= time.back()) return y.back();
    size_t j = below(time, t);
    return y[j] + (y[j + 1] - y[j]) * (t - time[j]) / (time[j + 1] - time[j]);
}

std::optional<double> crossing(const std::vector<double>& time, const std::vector<double>& y, double level,
                               bool rising, double from, double to, bool last) {
    if (time.size() != y.size() || time.size() < 2) throw Error("no waveform to read");
    std::optional<double> found;
    size_t begin = below(time, from);
    for (size_t j = begin; j + 1 < time.size() && time[j] < to; ++j) {
        double a = y[j], b = y[j + 1];
        bool crosses = rising ? (a < level && b >= level) : (a > level && b <= level);
        if (!crosses) continue;
        double t = cubic_root(time, y, j, level, rising);
        if (t < from || t > to) continue;
        found = t;
        if (!last) break;
    }
    return found;
}

double integral(const std::vector<double>& time, const std::vector<double>& y, double from, double to) {
    if (!(to > from)) throw Error("empty integration window");
    double sum = 0, t_prev = from, y_prev = at(time, y, from);
    for (size_t j = below(time, from) + 1; j < time.size() && time[j] < to; ++j) {
        sum += 0.5 * (y_prev + y[j]) * (time[j] - t_prev);
        t_prev = time[j];
        y_prev = y[j];
    }
    return sum + 0.5 * (y_prev + at(time, y, to)) * (to - t_prev);
}

double excess(const std::vector<double>& time, const std::vector<double>& y, double from, double to) {
    double tail = std::min(2e-9, 0.25 * (to - from));
    double standing = integral(time, y, to - tail, to) / tail;
    return integral(time, y, from, to) - standing * (to - from);
}

double settled(const std::vector<double>& time, const std::vector<double>& y, double final, double band, double from) {
    if (time.size() != y.size() || time.size() < 2) throw Error("no waveform to read");
    auto outside = [&](size_t j) { return std::abs(y[j] - final) > band; };
    if (outside(time.size() - 1))
        throw Error("ends at " + std::to_string(y.back()) + " V, outside " + std::to_string(band) + " V of " +
                    std::to_string(final) + " V");
    if (from >= time.back()) throw Error("nothing to read after " + std::to_string(from) + " s");
    size_t j = time.size() - 1;
    while (j > 0 && time[j - 1] > from && !outside(j - 1)) --j;
    if (j == 0 || !outside(j - 1)) return from;

    // y[j - 1] is outside and y[j] inside: where the straight line between them meets the band
    double edge = final + (y[j - 1] > final ? band : -band);
    double t = time[j - 1] + (edge - y[j - 1]) * (time[j] - time[j - 1]) / (y[j] - y[j - 1]);
    return std::max(t, from);
}

double still(const std::vector<double>& time, const std::vector<double>& y, double rate, double from) {
    if (time.size() != y.size() || time.size() < 2) throw Error("no waveform to read");
    // Points a rounding error apart make any difference look fast, so a step spans 1 ps at least.
    for (size_t j = time.size() - 1; j > 0 && time[j] > from; --j) {
        size_t i = j - 1;
        while (i > 0 && time[j] - time[i] < 1e-12) --i;
        if (std::abs(y[j] - y[i]) > rate * (time[j] - time[i])) return time[j];
    }
    return from;
}

Edge edge(const std::vector<double>& time, const std::vector<double>& y, bool rising, double vdd, double from,
          double mid, double to) {
    const char* way = rising ? "rise" : "fall";
    double start = at(time, y, from), end = at(time, y, to);
    if (rising ? start >= 0.5 * vdd : start <= 0.5 * vdd)
        throw Error(std::string("output should ") + way + " but starts at " + std::to_string(start) + " V");
    auto half = crossing(time, y, 0.5 * vdd, rising, from, to, true);
    if (!half) throw Error(std::string("output never crosses 50% to ") + way + " before the next input edge");
    if (std::abs(end - (rising ? vdd : 0.0)) > 0.1 * vdd)
        throw Error(std::string("output has not settled after its ") + way + ": " + std::to_string(end) + " V");
    double near = rising ? 0.2 * vdd : 0.8 * vdd, far = rising ? 0.8 * vdd : 0.2 * vdd;
    auto before = crossing(time, y, near, rising, from, *half, true);
    auto after = crossing(time, y, far, rising, *half, to, false);
    if (!before || !after) throw Error(std::string("output ") + way + " misses its 20% or 80% level");
    return {*half - mid, *after - *before};
}

}  // namespace wave
