// Recoda block tables

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "plant.hpp"

namespace recoda {

namespace {

[[noreturn]] void refuse(const std::string& where, const std::string& why) {
    throw std::runtime_error(where + ": " + why);
}

std::vector<std::vector<std::string>> read_rows(const std::string& path) {
    std::ifstream file(path);
    if (!file) refuse(path, "cannot read");
    std::vector<std::vector<std::string>> rows;
    std::string line;
    while (std::getline(file, line)) {
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream words(line);
        std::vector<std::string> row;
        for (std::string word; words >> word;) row.push_back(word);
        if (!row.empty()) rows.push_back(row);
    }
    if (rows.empty()) refuse(path, "no data");
    return rows;
}

double number(const std::string& path, const std::string& text) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        refuse(path, "'" + text + "' is not a number");
    }
    if (used != text.size() || !std::isfinite(value)) refuse(path, "'" + text + "' is not a finite number");
    return value;
}

unsigned whole(const std::string& path, const std::string& text, unsigned top) {
    double value = number(path, text);
    if (value < 0 || value > top || value != std::floor(value))
        refuse(path, "'" + text + "' is not a whole number from 0 to " + std::to_string(top));
    return static_cast<unsigned>(value);
}

void check_rising(const std::string& path, const std::string& what, const std::vector<double>& values) {
    for (std::size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1])) refuse(path, what + " does not rise at entry " + std::to_string(i));
}

// Read key = value lines
std::map<std::string, double> read_values(const std::string& path) {
    std::map<std::string, double> values;
    for (const auto& row : read_rows(path)) {
        if (row.size() != 3 || row[1] != "=") refuse(path, "expected 'key = value', got '" + row[0] + " ...'");
        if (values.count(row[0])) refuse(path, "key " + row[0] + " given twice");
        values[row[0]] = number(path, row[2]);
    }
    return values;
}

double take(const std::string& path, const std::map<std::string, double>& values, const std::string& key,
            double low, double high) {
    auto found = values.find(key);
    if (found == values.end()) refuse(path, "key " + key + " missing");
    if (found->second < low || found->second > high)
        refuse(path, key + " = " + std::to_string(found->second) + " outside " + std::to_string(low) + " to " +
                         std::to_string(high));
    return found->second;
}

// Read the block values
void load_blocks(const std::string& path, Tables& tables) {
    auto values = read_values(path);
    tables.vdd_v = take(path, values, "vdd_v", 1.5, 2.1);
    tables.temperature_c = take(path, values, "temperature_c", -55, 150);
    tables.f_ref_hz = take(path, values, "f_ref_hz", 1e6, 1e9);
    tables.vmid_v = take(path, values, "vmid_v", 0.6, 1.2);
    tables.r_ohm = take(path, values, "r_ohm", 100, 1e5);
    tables.c2_f = take(path, values, "c2_f", 1e-15, 1e-10);
    tables.slow_pole_hz = take(path, values, "slow_pole_hz", 1e4, 1e9);
    tables.pfd_delay_s = take(path, values, "pfd_delay_s", 0, 2e-9);
    tables.pfd_reset_s = take(path, values, "pfd_reset_s", 10e-12, 2e-9);
    tables.sampler_delay_s = take(path, values, "sampler_delay_s", 0, 8e-9);
    tables.divider_delay_s = take(path, values, "divider_delay_s", 0, 8e-9);
    tables.divider_clock_hz = take(path, values, "divider_clock_hz", 1e8, 1e10);
    for (unsigned n = 0; n < tables.fb_high_s.size(); ++n)
        tables.fb_high_s[n] = take(path, values, "fb_high_" + std::to_string(modulus_base + n) + "_s", 0.2e-9,
                                   30e-9);
    tables.sampler_offset_s = take(path, values, "sampler_offset_s", -1e-9, 1e-9);
    tables.window_threshold_s = take(path, values, "window_threshold_s", 0, 2e-9);
    tables.window_delay_s = take(path, values, "window_delay_s", 0, 8e-9);
    tables.startup_settle_s = take(path, values, "startup_settle_s", 0, 20e-6);
}

// Read the drift after the filters open: time_s ratio
void load_drift(const std::string& path, Tables& tables) {
    std::vector<double> times, ratios;
    for (const auto& row : read_rows(path)) {
        if (row.size() != 2) refuse(path, "expected 2 columns, got " + std::to_string(row.size()));
        times.push_back(number(path, row[0]));
        ratios.push_back(number(path, row[1]));
        if (std::abs(ratios.back()) > 0.5) refuse(path, "drift over 50 %");
    }
    check_rising(path, "time", times);
    if (times.front() != 0) refuse(path, "drift must start at the opening, time 0");
    tables.drift_time_s = times;
    tables.drift_ratio = ratios;
}

// Read the pump table: vfast_v up_a down_a net_charge_c
void load_pump(const std::string& path, Tables& tables) {
    PumpTable pump;
    for (const auto& row : read_rows(path)) {
        if (row.size() != 4) refuse(path, "expected 4 columns, got " + std::to_string(row.size()));
        pump.vfast_v.push_back(number(path, row[0]));
        pump.up_a.push_back(number(path, row[1]));
        pump.down_a.push_back(number(path, row[2]));
        pump.net_charge_c.push_back(number(path, row[3]));
    }
    if (pump.vfast_v.size() < 2) refuse(path, "fewer than two fast-node points");
    check_rising(path, "vfast_v", pump.vfast_v);
    for (std::size_t i = 0; i < pump.vfast_v.size(); ++i)
        if (!(pump.up_a[i] > 0 && pump.down_a[i] > 0)) refuse(path, "pump current not positive");
    tables.pump = pump;
}

// Read the ring table: temperature, band, dac and kv rows
void load_ring(const std::string& path, Tables& tables) {
    std::vector<RingTable> rings;
    std::vector<std::array<bool, band_count>> seen;
    for (const auto& row : read_rows(path)) {
        const std::string& tag = row[0];
        if (tag == "temperature") {
            if (row.size() != 2) refuse(path, "temperature row needs one value");
            rings.emplace_back();
            seen.emplace_back();
            seen.back().fill(false);
            rings.back().temperature_c = number(path, row[1]);
            continue;
        }
        if (rings.empty()) refuse(path, "'" + tag + "' row before any temperature row");
        RingTable& ring = rings.back();
        if (tag == "band") {
            if (row.size() != 3) refuse(path, "band row needs a band and a frequency");
            unsigned band = whole(path, row[1], band_count - 1);
            if (seen.back()[band]) refuse(path, "band " + row[1] + " given twice");
            seen.back()[band] = true;
            ring.band_hz[band] = number(path, row[2]);
            if (!(ring.band_hz[band] > 1e7)) refuse(path, "band " + row[1] + " frequency not positive");
        } else if (tag == "dac") {
            if (row.size() != 3) refuse(path, "dac row needs a code and a ratio");
            ring.dac_codes.push_back(whole(path, row[1], dac_top));
            ring.dac_ratios.push_back(number(path, row[2]));
        } else if (tag == "kv") {
            if (row.size() < 8 || row.size() % 2 != 0)
                refuse(path, "kv row needs a code and three or more fast-node points with ratios");
            ring.kv_codes.push_back(whole(path, row[1], kv_count - 1));
            std::vector<double> volts, ratios;
            for (std::size_t k = 2; k + 1 < row.size(); k += 2) {
                volts.push_back(number(path, row[k]));
                ratios.push_back(number(path, row[k + 1]));
            }
            check_rising(path, "kv row " + row[1] + " fast-node point", volts);
            check_rising(path, "kv row " + row[1] + " frequency against the fast node", ratios);
            ring.fast_v.push_back(volts);
            ring.fast_ratios.push_back(ratios);
        } else {
            refuse(path, "unknown row '" + tag + "'");
        }
    }

    // Check every temperature
    for (std::size_t i = 0; i < rings.size(); ++i) {
        const RingTable& ring = rings[i];
        std::string at = " at " + std::to_string(ring.temperature_c) + " C";
        for (unsigned band = 0; band < band_count; ++band)
            if (!seen[i][band]) refuse(path, "band " + std::to_string(band) + " missing" + at);
        if (ring.dac_codes.size() < 2) refuse(path, "fewer than two DAC codes" + at);
        check_rising(path, "dac code" + at, ring.dac_codes);
        check_rising(path, "dac ratio" + at, ring.dac_ratios);
        if (ring.dac_codes.front() != 0 || ring.dac_codes.back() != dac_top)
            refuse(path, "DAC codes must run from 0 to " + std::to_string(dac_top) + at);
        if (ring.kv_codes.empty()) refuse(path, "no kv row" + at);
        std::vector<double> kv(ring.kv_codes.begin(), ring.kv_codes.end());
        check_rising(path, "kv code" + at, kv);
        if (i > 0 && !(ring.temperature_c > rings[i - 1].temperature_c))
            refuse(path, "temperatures not rising");
    }
    if (rings.empty()) refuse(path, "no temperature");
    tables.ring = rings;
}

// First point above at, kept within 1 to size - 1, by a scan because the tables hold a few points
std::size_t segment(const std::vector<double>& x, double at) {
    std::size_t upper = 1;
    while (upper + 1 < x.size() && x[upper] <= at) ++upper;
    return upper;
}

// Interpolate a rising table linearly, extending the end segments
double linear(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (x.size() == 1) return y[0];
    std::size_t upper = segment(x, at);
    double share = (at - x[upper - 1]) / (x[upper] - x[upper - 1]);
    return y[upper - 1] + share * (y[upper] - y[upper - 1]);
}

}  // namespace

Tables load_tables(const std::string& folder) {
    Tables tables;
    tables.source = folder;
    load_blocks(folder + "/blocks.txt", tables);
    load_pump(folder + "/pump.txt", tables);
    load_ring(folder + "/ring.txt", tables);
    load_drift(folder + "/drift.txt", tables);
    auto names = read_rows(folder + "/corner.txt");
    if (names.size() != 1 || names[0].size() != 3 || names[0][0] != "corner" || names[0][1] != "=")
        refuse(folder + "/corner.txt", "expected one line 'corner = NAME'");
    tables.corner = names[0][2];
    return tables;
}

// Hold the last drift once the table ends
double Tables::drift(double since_open_s) const {
    if (since_open_s >= drift_time_s.back()) return drift_ratio.back();
    return linear(drift_time_s, drift_ratio, std::max(since_open_s, 0.0));
}

double PumpTable::up(double vfast) const { return linear(vfast_v, up_a, vfast); }
double PumpTable::down(double vfast) const { return linear(vfast_v, down_a, vfast); }
double PumpTable::net_charge(double vfast) const { return linear(vfast_v, net_charge_c, vfast); }

double RingTable::dac_ratio(double code) const { return linear(dac_codes, dac_ratios, code); }

// Cubic of each segment in the offset from its lower point, with the parabola through the end points beyond them
void FastLaw::build() {
    std::size_t last = volts.size() - 1;
    pieces.clear();
    auto outer = [&](std::size_t end, std::size_t inner) {
        double width = volts[inner] - volts[end];
        double curve = ((deviations[inner] - deviations[end]) / width - slopes[end]) / width;
        return std::array<double, 4>{deviations[end], slopes[end], curve, 0.0};
    };
    pieces.push_back(outer(0, 1));
    for (std::size_t i = 0; i < last; ++i) {
        double width = volts[i + 1] - volts[i];
        double chord = (deviations[i + 1] - deviations[i]) / width;
        pieces.push_back({deviations[i], slopes[i], (3 * chord - 2 * slopes[i] - slopes[i + 1]) / width,
                          (slopes[i] + slopes[i + 1] - 2 * chord) / (width * width)});
    }
    pieces.push_back(outer(last, last - 1));
}

// Piece below the first point, then one a segment, then one above the last point
std::size_t FastLaw::piece(double vfast, double& offset) const {
    std::size_t index = 0;
    while (index < volts.size() && vfast > volts[index]) ++index;
    std::size_t anchor = index == 0 ? 0 : index - 1;
    offset = vfast - volts[anchor];
    return index;
}

double FastLaw::deviation(double vfast) const {
    double u;
    const auto& c = pieces[piece(vfast, u)];
    return c[0] + u * (c[1] + u * (c[2] + u * c[3]));
}

double FastLaw::slope(double vfast) const {
    double u;
    const auto& c = pieces[piece(vfast, u)];
    return c[1] + u * (2 * c[2] + 3 * u * c[3]);
}

// Measured points with the slope of the parabola through each point and its neighbours
// The slopes are limited so that the curve cannot turn over between points. Three points then give exactly
// the parabola through them.
FastLaw RingTable::measured_law(std::size_t index) const {
    const auto& v = fast_v[index];
    const auto& r = fast_ratios[index];
    std::size_t count = v.size();
    FastLaw law;
    law.volts = v;
    for (double ratio : r) law.deviations.push_back(ratio - 1);
    std::vector<double> width(count - 1), chord(count - 1);
    for (std::size_t i = 0; i + 1 < count; ++i) {
        width[i] = v[i + 1] - v[i];
        chord[i] = (r[i + 1] - r[i]) / width[i];
    }
    law.slopes.resize(count);
    for (std::size_t i = 0; i < count; ++i) {
        double slope;
        if (i == 0)
            slope = ((2 * width[0] + width[1]) * chord[0] - width[0] * chord[1]) / (width[0] + width[1]);
        else if (i == count - 1)
            slope = ((2 * width[i - 1] + width[i - 2]) * chord[i - 1] - width[i - 1] * chord[i - 2]) /
                    (width[i - 1] + width[i - 2]);
        else
            slope = (width[i] * chord[i - 1] + width[i - 1] * chord[i]) / (width[i - 1] + width[i]);
        double limit = 3 * std::min(i > 0 ? chord[i - 1] : chord[i], i + 1 < count ? chord[i] : chord[i - 1]);
        law.slopes[i] = std::clamp(slope, 0.0, limit);
    }
    law.build();
    return law;
}

// Interpolate the deviation geometrically between measured codes at the lower code's points, as the kv units
// are scaled
FastLaw RingTable::interpolated_law(unsigned kv) const {
    if (kv_codes.size() == 1) return measured_law(0);
    std::size_t upper = std::upper_bound(kv_codes.begin(), kv_codes.end(), kv) - kv_codes.begin();
    upper = std::clamp<std::size_t>(upper, 1, kv_codes.size() - 1);
    double share = (double(kv) - kv_codes[upper - 1]) / (double(kv_codes[upper]) - kv_codes[upper - 1]);
    FastLaw below = measured_law(upper - 1), above = measured_law(upper);
    if (share == 0) return below;
    if (share == 1) return above;
    FastLaw law = below;
    for (std::size_t i = 0; i < law.volts.size(); ++i) {
        double v = law.volts[i];
        double low = below.deviations[i], high = above.deviation(v);
        double low_slope = below.slopes[i], high_slope = above.slope(v);
        if (low * high > 0) {
            double blend = std::copysign(std::pow(std::abs(low), 1 - share) * std::pow(std::abs(high), share), low);
            law.deviations[i] = blend;
            law.slopes[i] = blend * ((1 - share) * low_slope / low + share * high_slope / high);
        } else {
            // The deviation goes through zero here, so the blend takes the slopes' own geometric mean
            law.deviations[i] = (1 - share) * low + share * high;
            law.slopes[i] = std::pow(low_slope, 1 - share) * std::pow(high_slope, share);
        }
    }
    law.build();
    return law;
}

const FastLaw& RingTable::fast_law(unsigned kv) const {
    if (laws.empty())
        for (unsigned code = 0; code < kv_count; ++code) laws.push_back(interpolated_law(code));
    return laws.at(kv);
}

double RingTable::frequency(unsigned band, double code, double vfast, unsigned kv) const {
    return band_hz[band] * dac_ratio(code) * (1 + fast_law(kv).deviation(vfast));
}

double RingTable::gain(unsigned band, double code, double vfast, unsigned kv) const {
    return band_hz[band] * dac_ratio(code) * fast_law(kv).slope(vfast);
}

// Lagrange weights of the ring tables at a temperature
std::vector<double> temperature_weights(const Tables& tables, double celsius) {
    const auto& ring = tables.ring;
    std::vector<double> weights(ring.size(), 0.0);
    if (ring.size() == 1) {
        weights[0] = 1;
        return weights;
    }
    for (std::size_t i = 0; i < ring.size(); ++i) {
        double weight = 1;
        for (std::size_t j = 0; j < ring.size(); ++j)
            if (j != i)
                weight *= (celsius - ring[j].temperature_c) / (ring[i].temperature_c - ring[j].temperature_c);
        weights[i] = weight;
    }
    return weights;
}

double ring_frequency(const Tables& tables, unsigned band, double code, double vfast, unsigned kv,
                      double temperature_c) {
    auto weights = temperature_weights(tables, temperature_c);
    double frequency = 0;
    for (std::size_t i = 0; i < weights.size(); ++i)
        frequency += weights[i] * tables.ring[i].frequency(band, code, vfast, kv);
    return frequency;
}

double ring_gain(const Tables& tables, unsigned band, double code, unsigned kv, double temperature_c) {
    auto weights = temperature_weights(tables, temperature_c);
    double gain = 0;
    for (std::size_t i = 0; i < weights.size(); ++i)
        gain += weights[i] * tables.ring[i].gain(band, code, tables.vmid_v, kv);
    return gain;
}

double pump_current(const Tables& tables) {
    return 0.5 * (tables.pump.up(tables.vmid_v) + tables.pump.down(tables.vmid_v));
}

}  // namespace recoda
