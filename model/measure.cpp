// Recoda model measurements

#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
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

double model_error_pct(const std::vector<double>& model_ps, const std::vector<double>& transistor_ps,
                       double step_ps) {
    if (transistor_ps.empty()) throw std::invalid_argument("model error: no transistor offsets");
    if (model_ps.size() < transistor_ps.size())
        throw std::invalid_argument("model error: the model has fewer cycles than the transistor run");
    if (!(std::abs(step_ps) > 0)) throw std::invalid_argument("model error: step is zero");
    double worst = 0;
    for (std::size_t k = 0; k < transistor_ps.size(); ++k) {
        if (!std::isfinite(model_ps[k]) || !std::isfinite(transistor_ps[k]))
            throw std::invalid_argument("model error: offset not finite at cycle " + std::to_string(k));
        worst = std::max(worst, std::abs(model_ps[k] - transistor_ps[k]));
    }
    return 100 * worst / std::abs(step_ps);
}

StepStart read_step_start(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot read");
    StepStart start;
    unsigned found = 0;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string key, equals;
        if (!(words >> key)) continue;
        if (!(words >> equals) || equals != "=") throw std::runtime_error(path + ": expected 'key = value'");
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
        if (key == "band") start.band = code(band_count - 1), found |= 1;
        else if (key == "code") start.code = code(dac_top), found |= 2;
        else if (key == "kv") start.kv = code(kv_count - 1), found |= 4;
        else if (key == "n") start.n = code(18), found |= 8;
        else if (key == "gear") start.gear = code(15), found |= 16;
        else if (key == "step_ps") start.step_ps = value(), found |= 32;
        else if (key == "offsets_ps") {
            for (double number; words >> number;) {
                if (!std::isfinite(number)) throw std::runtime_error(path + ": offset not finite");
                start.offsets_ps.push_back(number);
            }
            if (!words.eof()) throw std::runtime_error(path + ": garbled offsets");
            found |= 64;
        } else {
            throw std::runtime_error(path + ": unknown key " + key);
        }
        std::string rest;
        if (key != "offsets_ps" && (words >> rest)) throw std::runtime_error(path + ": extra text after " + key);
    }
    if (found != 127) throw std::runtime_error(path + ": missing keys");
    if (start.n < modulus_base) throw std::runtime_error(path + ": n below 14");
    if (start.offsets_ps.size() < 2) throw std::runtime_error(path + ": fewer than two offsets");
    return start;
}

}  // namespace recoda
