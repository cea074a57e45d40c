// vbyte: the Verilated rx_byte (rtl/, built by `make -C model link` into build/verilated/),
// driven edge by edge: words on clk150, the register port and every output on ctl_clk.
#pragma once
#include <array>
#include <cstdint>
#include <memory>

class Vrx_byte;
class VerilatedContext;

namespace chosel::train {

constexpr int kBits = 8;     // DQ bits of the byte (rtl/chosel_pkg.sv NB)

// Every output of rx_byte, unpacked (docs/logic.md "rx_byte's ports").
struct Outputs {
    int dly_code = 0;
    bool cal = false, odt_en_b = false, dqs_en = false, dly_en = false, clk_rst_b = false;
    uint32_t status = 0;
    std::array<int, kBits> vref{};
    std::array<std::array<std::array<int, 4>, 2>, kBits> dac{};   // [bit][phase][slicer]
    std::array<std::array<uint16_t, 2>, kBits> asgn{};            // [bit][phase]
    bool operator==(const Outputs& o) const;
    bool operator!=(const Outputs& o) const { return !(*this == o); }
};

// One clk150 word of every bit in the link model's framing: q0[i], q1[i] are bit i's 4-bit
// words of the same four DQS cycles, phase 0's and phase 1's decisions, bit 3 oldest.
struct Words {
    std::array<uint8_t, kBits> q0{}, q1{};
};

// The words as rx_lane makes them from the link's: each demux4 runs on its own phase's clock,
// and phase 1's word holds the decisions of the DQS cycles one before phase 0's (the demux4
// cell's header). q0 is the link's; q1 is the link's shifted one place older, its bit 3 the
// previous link word's phase-1 bit 0 (q1_prev, 0 before the first word).
Words lane_words(const Words& link, const std::array<uint8_t, kBits>& q1_prev);

class Byte {
public:
    Byte();
    ~Byte();
    Byte(const Byte&) = delete;
    Byte& operator=(const Byte&) = delete;

    void set_reset(bool asserted);          // rst_n = !asserted (asynchronous)
    // q0, q1 as the lane makes them from the link's words w (lane_words), then one clk150 cycle
    void clk150_edge(const Words& w);
    void ctl_edge();                         // one ctl_clk cycle with the port as set
    void set_port(uint16_t addr, uint32_t wdata, bool we);
    uint32_t rdata() const;
    Outputs outputs() const;
    uint32_t status() const;

private:
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vrx_byte> top_;
    std::array<uint8_t, kBits> q1_prev_{};   // the last link word's phase-1 bits 0
};

}  // namespace chosel::train
