// stim: the bench's normalised (0..1) PWL sources for DQ, the two aggressors and DQS, and the
// files of bits sent.
//
// Bit m is launched at T_m = T0 + m UI, the 50% point of its edge. An edge is a raised-cosine
// S-curve  v = a + (b - a) (1 - cos(pi x)) / 2,  x = (t - T_m)/T_r + 1/2 in [0, 1],  written as
// kEdgeSegments straight segments (one: a straight ramp between the curve's ends); T_r is set
// so that the written (piecewise-linear) edge has
// the 20-80% time asked for. Between edges the level holds and no point is written.
// DQ and the aggressors are 0 before bit 0 and return to 0 at T_N after the last bit, so that
// a model summing pulse responses over the bits sent sees the same waveform.
#pragma once
#include <ostream>
#include <string>
#include <utility>
#include <vector>

namespace chosel {

// One segment, a straight ramp: every point of a PWL source is a breakpoint at which ngspice
// must place a time point and restart its integration at first order, and the channel's lines
// carry each one to the receiver. Ten segments gave a lane run about a quarter more time points
// than four (docs/notes/lane-run-time.md). Against four, one took half the Newton iterations on
// the first 45 ns of the lane's window a at tt, but only 7% fewer over the whole window (82887
// against 88745, in runs on differently loaded machines; docs/notes/lane-edge-segments.md). The
// 20-80% time stays the one asked for; the ramp's 0-100% time is then 5/3 of it.
constexpr int kEdgeSegments = 1;

struct EdgeShape {
    double t2080 = 0;   // 20-80% time (ps)
    double full = 0;    // 0-100% time T_r (ps)
};
EdgeShape edge_shape(double t2080_ps);
double s_curve(double x);   // (1 - cos(pi x))/2 on [0, 1]

// Piecewise-linear waveform: (t in ps, level) points, t strictly ascending.
using Pwl = std::vector<std::pair<double, double>>;

// Edges (t50, new level) from level v0; the points end at t_end. Overlapping edges, an edge
// starting before t = 0 or ending after t_end are Errors.
Pwl edges_to_pwl(double v0, const std::vector<std::pair<double, double>>& edges,
                 const EdgeShape& shape, double t_end, const std::string& what);
// NRZ bits from T0, 0 before bit 0 and after bit N-1.
Pwl nrz_pwl(const std::vector<int>& bits, double t0, double ui, const EdgeShape& shape,
            double t_end, const std::string& what);
// DQS: dqs_t rises at T_m for even m and falls for odd m, m = -lead .. last_bit; before that
// it is low. `complement` gives dqs_c. parked: dqs_t low (dqs_c high) throughout.
Pwl dqs_pwl(bool complement, bool parked, int lead, int last_bit, double t0, double ui,
            const EdgeShape& shape, double t_end);

double pwl_at(const Pwl& w, double t);
// "Vname node 0 PWL(t v ...)" with '+' continuations, times in seconds.
void write_pwl_source(std::ostream& out, const std::string& name, const std::string& node, const Pwl& w);
// Reads back the PWL of source `name` from a deck text written by write_pwl_source.
Pwl read_pwl_source(const std::string& path, const std::string& name);

// The bits sent: a header line, then "m launch_ps bit" a bit.
struct Sent {
    std::vector<int> bits;
    double t0 = 0, ui = 0;   // ps
    int bit(long m) const { return m < 0 || m >= static_cast<long>(bits.size()) ? 0 : bits[static_cast<size_t>(m)]; }
    double launch(long m) const { return t0 + static_cast<double>(m) * ui; }
};
void write_sent(const std::string& path, const std::string& line, const std::string& pattern,
                const std::vector<int>& bits, double t0, double ui);
// Checks rows 0..N-1 in order, bits 0/1 and launches on one grid (within 0.01 ps).
Sent read_sent(const std::string& path);

struct StimOptions {
    double ui = 0, t0 = 0, edge = 100;
    int bits = 0;
    int skip = 0;        // the patterns start at their bit `skip` (a later window of one stream)
    int stream = 0;      // bits of the whole stream the window is cut from (0: skip + bits)
    std::string out, sent, sent_aga, sent_agb;
    std::string dq = "prbs7:0x7F", aga = "prbs15:0x1234", agb = "prbs15:0x4321";
    bool dqs_clock = true;
    int dqs_lead = 16, dqs_tail = 32;
};
void run_stim(const StimOptions& o);

}  // namespace chosel
