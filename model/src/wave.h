// wave: ngspice wrdata tables (set wr_singlescale, set wr_vecnames) and the sampled waveforms
// in them, with linear interpolation between ngspice's uneven time points and level crossings.
// Times are held in picoseconds from here on; voltages in volts.
#pragma once
#include <string>
#include <vector>

namespace chosel {

// One sampled waveform v(t), t ascending (equal neighbours allowed), in ps.
struct Signal {
    std::string name;
    std::vector<double> t, v;

    double begin() const { return t.front(); }
    double end() const { return t.back(); }
    bool covers(double x) const { return !t.empty() && x >= t.front() && x <= t.back(); }
    // Linear interpolation; a time outside the record is an Error naming the signal.
    double at(double x) const;
    // Mean over [a, b] of the interpolated waveform (trapezoids on the record's own points).
    double mean(double a, double b) const;
};

class Table {
public:
    // Reads a wrdata table: a line of vector names, then rows of numbers. The first column
    // named `time` (seconds) becomes the time base. Rows of another width, a non-number or
    // a non-finite value, and times that go backwards are Errors naming the row.
    static Table read(const std::string& path);

    // The waveform of a column, found by its name with or without the v( ) wrapper and in
    // any case; a missing column is an Error naming it and the file.
    Signal signal(const std::string& name) const;
    bool has(const std::string& name) const { return find(name) >= 0; }
    size_t rows() const { return time_ps_.size(); }
    const std::string& path() const { return path_; }

private:
    int find(const std::string& name) const;
    std::string path_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> cols_;
    std::vector<double> time_ps_;
};

// Times at which v crosses `level` going up (rising) or down. Linear interpolation between
// points; after a crossing the detector re-arms only once v is back beyond level -+ hyst, so
// that ripple at the level never counts twice.
std::vector<double> rising_crossings(const Signal& s, double level, double hyst);
std::vector<double> falling_crossings(const Signal& s, double level, double hyst);

// Writes a wrdata-style table (used by tests and by the model's own dumps).
void write_table(const std::string& path, const std::vector<std::string>& names,
                 const std::vector<std::vector<double>>& cols_si);

}  // namespace chosel
