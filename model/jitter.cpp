// Recoda jitter integration

#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using Complex = std::complex<double>;
constexpr double pi = 3.14159265358979323846;
constexpr double band_low_hz = 10e3;
constexpr double band_high_hz = 31e6;
constexpr int grid_points = 4000;
constexpr int sampler_iterations = 50;

struct Loop {
    double n, f_ref_hz, kv_hz_per_v, icp_a, r_ohm, c2_f, bandwidth_hz, dac_lsb_hz, slow_pole_hz;
    double integral_gain, decision_delay_cycles;
    double f_out() const { return n * f_ref_hz; }
    double period() const { return 1.0 / f_ref_hz; }
};

struct Source {
    std::string name, kind;
    std::vector<double> density;
};

struct Sources {
    double carrier_hz = 0, edge_variance_s2 = 0;
    std::vector<double> frequency;
    std::vector<Source> columns;
};

[[noreturn]] void refuse(const std::string& what) { throw std::runtime_error(what); }

double number(const std::string& text, const std::string& where) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        refuse(where + ": '" + text + "' is not a number");
    }
    if (used != text.size() || !std::isfinite(value)) refuse(where + ": '" + text + "' is not a number");
    return value;
}

std::map<std::string, double> key_values(std::istream& in, const std::string& name) {
    std::map<std::string, double> values;
    std::string line;
    for (int row = 1; std::getline(in, line); ++row) {
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::string key, equals, value, extra;
        if (!(words >> key)) continue;
        if (!(words >> equals >> value) || equals != "=" || (words >> extra))
            refuse(name + " line " + std::to_string(row) + " is not key = value");
        values[key] = number(value, name + " line " + std::to_string(row));
    }
    return values;
}

Loop read_loop(const std::string& path) {
    std::ifstream in(path);
    if (!in) refuse("cannot read " + path);
    auto values = key_values(in, path);
    auto get = [&](const char* key, bool positive = true) {
        auto found = values.find(key);
        if (found == values.end()) refuse(path + " lacks " + key);
        if (positive ? found->second <= 0 : found->second < 0) refuse(path + ": " + key + " is out of range");
        return found->second;
    };
    return Loop{get("n"), get("f_ref_hz"), get("kv_hz_per_v"), get("icp_a"), get("r_ohm"), get("c2_f"),
                get("bandwidth_hz"), get("dac_lsb_hz"), get("slow_pole_hz"), get("integral_gain"),
                get("decision_delay_cycles", false)};
}

Sources read_sources(const std::string& path) {
    std::ifstream in(path);
    if (!in) refuse("cannot read " + path);
    Sources sources;
    std::string line;
    bool header = false;
    for (int row = 1; std::getline(in, line); ++row) {
        std::string where = path + " line " + std::to_string(row);
        if (line.empty() || line[0] == '#') continue;
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (first == "carrier_hz" || first == "edge_variance_s2") {
            std::string equals, value;
            if (!(words >> equals >> value) || equals != "=") refuse(where + " is not key = value");
            (first == "carrier_hz" ? sources.carrier_hz : sources.edge_variance_s2) = number(value, where);
        } else if (first == "frequency_hz") {
            std::string column;
            while (words >> column) {
                auto colon = column.find(':');
                if (colon == std::string::npos) refuse(where + ": column " + column + " has no kind");
                std::string kind = column.substr(colon + 1);
                if (kind != "phase" && kind != "fractional" && kind != "control")
                    refuse(where + ": unknown kind " + kind);
                sources.columns.push_back({column.substr(0, colon), kind, {}});
            }
            header = true;
        } else {
            if (!header) refuse(where + ": data before the column names");
            sources.frequency.push_back(number(first, where));
            for (auto& column : sources.columns) {
                std::string value;
                if (!(words >> value)) refuse(where + ": too few columns");
                double density = number(value, where);
                if (density < 0) refuse(where + ": negative density");
                column.density.push_back(density);
            }
            std::string extra;
            if (words >> extra) refuse(where + ": too many columns");
        }
    }
    if (sources.carrier_hz <= 0 || sources.edge_variance_s2 < 0) refuse(path + " lacks carrier_hz or edge_variance_s2");
    if (sources.columns.empty() || sources.frequency.size() < 2) refuse(path + " holds no table");
    for (std::size_t i = 1; i < sources.frequency.size(); ++i)
        if (sources.frequency[i] <= sources.frequency[i - 1]) refuse(path + ": frequencies do not rise");
    if (sources.frequency.front() > band_low_hz || sources.frequency.back() < band_high_hz)
        refuse(path + ": the table does not span 10 kHz to 31 MHz");
    return sources;
}

// Interpolate a density linearly in log frequency
double density_at(const Sources& sources, const Source& source, double f) {
    const auto& x = sources.frequency;
    std::size_t i = 1;
    while (i + 1 < x.size() && x[i] < f) ++i;
    double t = (std::log(f) - std::log(x[i - 1])) / (std::log(x[i]) - std::log(x[i - 1]));
    double a = source.density[i - 1], b = source.density[i];
    if (a > 0 && b > 0) return std::exp(std::log(a) + t * (std::log(b) - std::log(a)));
    return a + t * (b - a);
}

// Loop gain from output phase to output phase
struct Transfer {
    const Loop& loop;
    double sampler_rms_s;

    double decisions_per_second() const { return std::sqrt(2.0 / pi) / sampler_rms_s; }

    Complex slow_pole(Complex s) const { return 1.0 / (1.0 + s / (2 * pi * loop.slow_pole_hz)); }
    Complex delay(Complex s) const { return std::exp(-s * loop.period() * loop.decision_delay_cycles); }

    // proportional path: Kv Icp R / (2 pi N) hertz per radian, through the ripple pole
    Complex proportional(Complex s) const {
        double hz_per_rad = loop.kv_hz_per_v * loop.icp_a * loop.r_ohm / (2 * pi * loop.n);
        return 2 * pi * hz_per_rad / s / (1.0 + s * loop.r_ohm * loop.c2_f);
    }

    // integral path: decisions per radian, DAC steps per decision, accumulated at the reference rate
    Complex integral(Complex s) const {
        double decisions_per_rad = decisions_per_second() / (2 * pi * loop.f_out());
        double hz_per_rad_cycle = loop.integral_gain * loop.dac_lsb_hz * decisions_per_rad;
        return 2 * pi * hz_per_rad_cycle * loop.f_ref_hz / (s * s) * delay(s) * slow_pole(s);
    }

    Complex open(Complex s) const { return proportional(s) + integral(s); }
    double high_pass(double f) const { Complex s(0, 2 * pi * f); return std::norm(1.0 / (1.0 + open(s))); }
    double low_pass(double f) const {
        Complex s(0, 2 * pi * f);
        return std::norm(open(s) / (1.0 + open(s)));
    }
};

// Output phase noise (rad^2/Hz) of each injection point
double from_ring_phase(const Transfer& loop, double f, double phase) { return phase * loop.high_pass(f); }

double from_fractional(const Transfer& loop, double f, double fractional) {
    double frequency_noise = std::pow(loop.loop.f_out(), 2) * fractional;
    return frequency_noise / (f * f) * loop.high_pass(f);
}

double from_control(const Transfer& loop, double f, double volts) {
    double frequency_noise = std::pow(loop.loop.kv_hz_per_v, 2) * volts;
    return frequency_noise / (f * f) * loop.high_pass(f);
}

double from_edges(const Transfer& loop, double f, double variance_s2) {
    double time_noise = 2 * variance_s2 * loop.loop.period();
    return std::pow(2 * pi * loop.loop.f_out(), 2) * time_noise * loop.low_pass(f);
}

double sinc(double x) { return x == 0 ? 1.0 : std::sin(pi * x) / (pi * x); }

// First-order delta-sigma: the code error is (1 - z^-1) of a uniform error of one LSB, held a cycle
double from_delta_sigma(const Transfer& loop, double f) {
    const Loop& p = loop.loop;
    double x = f * p.period();
    double shaped = std::pow(2 * std::sin(pi * x), 2) * std::pow(sinc(x), 2);
    double frequency_noise = p.dac_lsb_hz * p.dac_lsb_hz / 12.0 * 2 * p.period() * shaped
        * std::norm(loop.slow_pole(Complex(0, 2 * pi * f)));
    return frequency_noise / (f * f) * loop.high_pass(f);
}

// Early/late quantisation: the decision less its linear part, accumulated by the integral path
double from_decisions(const Transfer& loop, double f) {
    const Loop& p = loop.loop;
    double variance = 1.0 - 2.0 / pi;
    double step_hz = p.integral_gain * p.dac_lsb_hz;
    double accumulated = std::pow(step_hz * p.f_ref_hz / (2 * pi * f), 2) * 2 * variance * p.period();
    double frequency_noise = accumulated * std::norm(loop.slow_pole(Complex(0, 2 * pi * f)));
    return frequency_noise / (f * f) * loop.high_pass(f);
}

std::vector<double> band_grid() {
    std::vector<double> grid(grid_points);
    for (int i = 0; i < grid_points; ++i)
        grid[i] = band_low_hz * std::pow(band_high_hz / band_low_hz, double(i) / (grid_points - 1));
    return grid;
}

double integrate(const std::vector<double>& f, const std::vector<double>& density) {
    double sum = 0;
    for (std::size_t i = 1; i < f.size(); ++i) sum += 0.5 * (density[i] + density[i - 1]) * (f[i] - f[i - 1]);
    return sum;
}

struct Result {
    std::vector<std::string> names;
    std::vector<std::vector<double>> spectra;
    std::vector<double> variance;
    double total_rad2 = 0, sampler_rms_s = 0;
};

Result output_noise(const Loop& loop, const Sources& sources, double sampler_rms_s) {
    Transfer transfer{loop, sampler_rms_s};
    auto grid = band_grid();
    Result result;
    result.sampler_rms_s = sampler_rms_s;
    auto add = [&](const std::string& name, auto&& density) {
        std::vector<double> spectrum(grid.size());
        for (std::size_t i = 0; i < grid.size(); ++i) spectrum[i] = density(grid[i]);
        result.names.push_back(name);
        result.variance.push_back(integrate(grid, spectrum));
        result.total_rad2 += result.variance.back();
        result.spectra.push_back(std::move(spectrum));
    };
    for (const auto& column : sources.columns) {
        add(column.name, [&](double f) {
            double value = density_at(sources, column, f);
            if (column.kind == "phase") return from_ring_phase(transfer, f, value);
            if (column.kind == "fractional") return from_fractional(transfer, f, value);
            return from_control(transfer, f, value);
        });
    }
    add("reference_edges", [&](double f) { return from_edges(transfer, f, sources.edge_variance_s2); });
    add("delta_sigma", [&](double f) { return from_delta_sigma(transfer, f); });
    add("decisions", [&](double f) { return from_decisions(transfer, f); });
    return result;
}

double picoseconds(const Loop& loop, double rad2) { return std::sqrt(rad2) / (2 * pi * loop.f_out()) * 1e12; }

// The sampler's gain depends on the loop's own jitter, so iterate to a fixed point
Result solve(const Loop& loop, const Sources& sources) {
    double rms_s = 5e-12;
    Result result = output_noise(loop, sources, rms_s);
    for (int i = 0; i < sampler_iterations; ++i) {
        double next = picoseconds(loop, result.total_rad2) * 1e-12;
        if (std::abs(next - rms_s) < 1e-4 * rms_s) break;
        rms_s = next;
        result = output_noise(loop, sources, rms_s);
    }
    return result;
}

struct Group { const char* title; std::vector<std::string> members; };

const std::vector<Group> groups = {
    {"ring devices", {"ring_stages", "ring_mirror"}},
    {"fast node", {"fast_resistor", "fast_midrail", "fast_bandgap", "fast_pump"}},
    {"bias and DAC current", {"bias_current", "dac_current"}},
    {"integral path", {"delta_sigma", "decisions"}},
    {"reference, PFD and divider", {"reference_edges"}},
};

void report(const Loop& loop, const Result& result) {
    std::printf("jitter_ps = %.4g\n", picoseconds(loop, result.total_rad2));
    std::printf("jitter estimate from simulated sensitivities and device noise, 10 kHz to 31 MHz, not a simulation "
                "of random noise\n");
    std::printf("  %-28s %10s\n", "source", "ps rms");
    for (const auto& group : groups) {
        double sum = 0;
        for (std::size_t i = 0; i < result.names.size(); ++i)
            for (const auto& member : group.members)
                if (result.names[i] == member) sum += result.variance[i];
        std::printf("  %-28s %10.3f\n", group.title, picoseconds(loop, sum));
        for (std::size_t i = 0; i < result.names.size(); ++i)
            for (const auto& member : group.members)
                if (result.names[i] == member)
                    std::printf("    %-26s %10.3f\n", member.c_str(), picoseconds(loop, result.variance[i]));
    }
    double bandwidth = loop.kv_hz_per_v * loop.icp_a * loop.r_ohm / (2 * pi * loop.n);
    std::printf("  loop: proportional bandwidth %.3f MHz (loop file %.3f MHz), sampler gain at %.2f ps rms\n",
                bandwidth / 1e6, loop.bandwidth_hz / 1e6, result.sampler_rms_s * 1e12);
}

void write_spectra(const std::string& path, const Result& result) {
    std::ofstream out(path);
    if (!out) refuse("cannot write " + path);
    out << "# closed-loop output phase noise by source, dBc/Hz: estimates from simulated sensitivities and device "
           "noise\nfrequency_hz";
    for (const auto& name : result.names) out << ' ' << name;
    out << " total\n";
    auto grid = band_grid();
    for (std::size_t i = 0; i < grid.size(); i += 20) {
        out << grid[i];
        double total = 0;
        for (const auto& spectrum : result.spectra) {
            out << ' ' << 10 * std::log10(std::max(spectrum[i] / 2, 1e-300));
            total += spectrum[i];
        }
        out << ' ' << 10 * std::log10(std::max(total / 2, 1e-300)) << '\n';
    }
}

// Known answers
int self_test() {
    int failures = 0;
    auto check = [&](const char* what, double got, double want, double tolerance) {
        bool good = std::abs(got - want) <= tolerance * std::abs(want);
        std::printf("%s %s: %.6g against %.6g\n", good ? "pass" : "FAIL", what, got, want);
        failures += !good;
    };

    // first-order loop: no integral path, no ripple pole
    Loop loop{16, 62.5e6, 1.34e9, 100e-6, 1500, 0, 2e6, 1e5, 3e6, 0, 0};
    double fc = loop.kv_hz_per_v * loop.icp_a * loop.r_ohm / (2 * pi * loop.n);
    Transfer transfer{loop, 5e-12};
    auto grid = band_grid();
    auto area = [&](auto&& density) {
        std::vector<double> values(grid.size());
        for (std::size_t i = 0; i < grid.size(); ++i) values[i] = density(grid[i]);
        return integrate(grid, values);
    };
    double span = std::atan(band_high_hz / fc) - std::atan(band_low_hz / fc);

    // white frequency noise at the ring: S_f / fc (atan(f2/fc) - atan(f1/fc))
    double fractional = 1e-16;
    double want = std::pow(loop.f_out(), 2) * fractional / fc * span;
    check("white ring frequency noise through the high-pass", area([&](double f) {
        return from_fractional(transfer, f, fractional); }), want, 1e-3);

    // the same through Kv: a factor of 2 in volts gives 4 in power
    double volts = std::pow(loop.f_out(), 2) * fractional / std::pow(loop.kv_hz_per_v, 2);
    check("fast-node noise through Kv", area([&](double f) { return from_control(transfer, f, 4 * volts); }),
          4 * want, 1e-3);

    // white reference time noise: (2 pi f0)^2 S fc atan terms
    double variance = 1e-26;
    want = std::pow(2 * pi * loop.f_out(), 2) * 2 * variance * loop.period() * fc * span;
    check("white reference edges through the low-pass", area([&](double f) {
        return from_edges(transfer, f, variance); }), want, 1e-3);

    // the high-pass must fall at low offsets and the low-pass must not
    check("high-pass at 10 kHz", transfer.high_pass(1e4), std::pow(1e4 / fc, 2) / (1 + std::pow(1e4 / fc, 2)), 1e-6);
    check("low-pass at 31 MHz", transfer.low_pass(31e6), 1 / (1 + std::pow(31e6 / fc, 2)), 1e-6);

    // picoseconds from radians at 1 GHz
    check("1 mrad at 1 GHz in ps", picoseconds(loop, 1e-6), 1e-3 / (2 * pi * 1e9) * 1e12, 1e-9);

    // garbled inputs must be refused
    auto refused = [&](const char* what, const std::string& text) {
        std::istringstream in(text);
        bool thrown = false;
        try {
            key_values(in, "test");
        } catch (const std::runtime_error&) {
            thrown = true;
        }
        std::printf("%s %s\n", thrown ? "pass" : "FAIL", what);
        failures += !thrown;
    };
    refused("refuses a value that is not a number", "n = sixteen\n");
    refused("refuses a line without equals", "n 16\n");
    refused("refuses a trailing field", "n = 16 17\n");
    std::printf("%s\n", failures ? "self-test FAILED" : "self-test passed");
    return failures ? 1 : 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc == 2 && std::string(argv[1]) == "--test") return self_test();
        if (argc != 4) {
            std::fprintf(stderr, "usage: recoda_jitter SOURCES LOOP SPECTRA | --test\n");
            return 2;
        }
        Sources sources = read_sources(argv[1]);
        Loop loop = read_loop(argv[2]);
        Result result = solve(loop, sources);
        report(loop, result);
        write_spectra(argv[3], result);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "recoda_jitter: %s\n", error.what());
        return 1;
    }
}
