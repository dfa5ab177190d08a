// Recoda model measurements

#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace recoda {

double bandwidth_hz(double kv_hz_per_v, double icp_a, double r_ohm, unsigned n) {
    if (n == 0) throw std::invalid_argument("bandwidth: N is zero");
    if (!(kv_hz_per_v > 0 && icp_a > 0 && r_ohm > 0))
        throw std::invalid_argument("bandwidth: Kv, Icp and R must be positive");
    return kv_hz_per_v * icp_a * r_ohm / n / (2 * M_PI);
}

double lock_time_s(const std::vector<CycleRecord>& records, double start_s) {
    for (const auto& record : records)
        if (record.lock && record.time_s >= start_s) return record.time_s - start_s;
    return -1;
}

void UnlockCounter::add(const CycleRecord& record, bool pump_enabled) {
    if (started) {
        if (lock && !record.lock) ++tally.lock_losses;
        if (pump && !pump_enabled) ++tally.searches;
        if (!failed && record.cal_fail) ++tally.failures;
    }
    started = true;
    lock = record.lock;
    pump = pump_enabled;
    failed = record.cal_fail;
}

double decision_delay_cycles(const std::vector<CycleRecord>& records) {
    std::vector<double> delays;
    for (std::size_t k = 2; k < records.size(); ++k) {
        if (records[k].early == records[k - 1].early) continue;

        // Direction the DAC moved before the reversal
        int before = int(records[k].dac) - int(records[k - 1].dac);
        if (before == 0) continue;
        for (std::size_t j = k + 1; j < records.size() && j < k + 16; ++j) {
            int move = int(records[j].dac) - int(records[j - 1].dac);
            if (move != 0 && (move > 0) != (before > 0)) {
                delays.push_back(double(j - k));
                break;
            }
            if (move != 0 && records[j].early != records[k].early) break;
        }
    }
    if (delays.empty()) throw std::runtime_error("decision delay: no reversal with a visible DAC movement");
    std::sort(delays.begin(), delays.end());
    return delays[delays.size() / 2];
}

namespace {

void check_trajectories(const std::vector<double>& model_ps, const std::vector<double>& transistor_ps,
                        std::size_t least) {
    if (transistor_ps.size() < least) throw std::invalid_argument("model error: too few transistor offsets");
    if (model_ps.size() < transistor_ps.size())
        throw std::invalid_argument("model error: the model has fewer cycles than the transistor run");
    for (std::size_t k = 0; k < transistor_ps.size(); ++k)
        if (!std::isfinite(model_ps[k]) || !std::isfinite(transistor_ps[k]))
            throw std::invalid_argument("model error: offset not finite at cycle " + std::to_string(k));
}

}  // namespace

double phase_error_pct(const std::vector<double>& model_ps, const std::vector<double>& transistor_ps,
                       double scale_ps) {
    check_trajectories(model_ps, transistor_ps, 1);
    if (!(std::abs(scale_ps) > 0)) throw std::invalid_argument("model error: step is zero");
    double worst = 0;
    for (std::size_t k = 0; k < transistor_ps.size(); ++k)
        worst = std::max(worst, std::abs(model_ps[k] - transistor_ps[k]));
    return 100 * worst / std::abs(scale_ps);
}

double correction_error_pct(const std::vector<double>& model_ps, const std::vector<double>& transistor_ps,
                            int ref_step_cycle, double ref_step_ps) {
    check_trajectories(model_ps, transistor_ps, 2);
    double worst = 0, largest = 0;
    for (std::size_t k = 1; k < transistor_ps.size(); ++k) {
        double moved = int(k) == ref_step_cycle ? ref_step_ps : 0.0;
        double model = model_ps[k] - model_ps[k - 1] + moved;
        double transistor = transistor_ps[k] - transistor_ps[k - 1] + moved;
        worst = std::max(worst, std::abs(model - transistor));
        largest = std::max(largest, std::abs(transistor));
    }
    if (!(largest > 0)) throw std::invalid_argument("model error: the transistor offset never changes");
    return 100 * worst / largest;
}

double StepStart::larger_step_ps() const { return std::max(std::abs(step_ps), std::abs(ref_step_ps)); }

StepStart read_step_start(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot read");
    StepStart start;
    std::set<std::string> found;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string key, equals;
        if (!(words >> key)) continue;
        if (!(words >> equals) || equals != "=") throw std::runtime_error(path + ": expected 'key = value'");
        if (!found.insert(key).second) throw std::runtime_error(path + ": " + key + " given twice");
        auto value = [&]() {
            double number;
            if (!(words >> number) || !std::isfinite(number))
                throw std::runtime_error(path + ": bad value for " + key);
            return number;
        };
        auto code = [&](double top) {
            double number = value();
            if (number < 0 || number > top || number != std::floor(number))
                throw std::runtime_error(path + ": " + key + " out of range");
            return unsigned(number);
        };
        auto word = [&]() {
            std::string text;
            if (!(words >> text)) throw std::runtime_error(path + ": no value for " + key);
            return text;
        };
        if (key == "band") start.band = code(band_count - 1);
        else if (key == "code") start.code = code(dac_top);
        else if (key == "code_offset") {
            double number = value();
            if (std::abs(number) > dac_top || number != std::floor(number))
                throw std::runtime_error(path + ": code_offset is not a whole number of codes within the DAC");
            start.code_offset = int(number);
        }
        else if (key == "kv") start.kv = code(kv_count - 1);
        else if (key == "n") start.n = code(18);
        else if (key == "gear") start.gear = code(15);
        else if (key == "lock_code") {
            start.lock_code = value();
            if (start.lock_code < 0 || start.lock_code > dac_top)
                throw std::runtime_error(path + ": lock_code outside the DAC");
        } else if (key == "step_ps") start.step_ps = value();
        else if (key == "ref_step_cycle") start.ref_step_cycle = int(code(1e6));
        else if (key == "ref_step_ps") start.ref_step_ps = value();
        else if (key == "pump_held_cycles") start.pump_held_cycles = code(1e6);
        else if (key == "label") start.label = word();
        else if (key == "start") {
            std::string state = word();
            if (state == "acquire") start.start = StartState::acquire;
            else if (state == "track") start.start = StartState::track;
            else throw std::runtime_error(path + ": start must be acquire or track, not " + state);
        } else if (key == "offsets_ps") {
            for (double number; words >> number;) {
                if (!std::isfinite(number)) throw std::runtime_error(path + ": offset not finite");
                start.offsets_ps.push_back(number);
            }
            if (!words.eof()) throw std::runtime_error(path + ": garbled offsets");
        } else {
            throw std::runtime_error(path + ": unknown key " + key);
        }
        std::string rest;
        if (key != "offsets_ps" && (words >> rest)) throw std::runtime_error(path + ": extra text after " + key);
    }
    for (const char* key : {"band", "code", "kv", "n", "gear", "step_ps", "offsets_ps"})
        if (!found.count(key)) throw std::runtime_error(path + ": missing key " + key);
    if (found.count("ref_step_cycle") != found.count("ref_step_ps"))
        throw std::runtime_error(path + ": ref_step_cycle and ref_step_ps go together");
    if (start.n < modulus_base) throw std::runtime_error(path + ": n below 14");
    if (start.offsets_ps.size() < 2) throw std::runtime_error(path + ": fewer than two offsets");
    if (start.ref_step_cycle == 0 || start.ref_step_cycle >= int(start.offsets_ps.size()))
        throw std::runtime_error(path + ": ref_step_cycle outside the offsets after the first");
    if (start.pump_held_cycles >= start.offsets_ps.size())
        throw std::runtime_error(path + ": the pump is held over every offset");
    return start;
}

}  // namespace recoda
