#include "vbyte.h"

#include "Vrx_byte.h"
#include "verilated.h"

namespace chosel::train {

bool Outputs::operator==(const Outputs& o) const {
    return dly_code == o.dly_code && cal == o.cal && odt_en_b == o.odt_en_b && dqs_en == o.dqs_en &&
           dly_en == o.dly_en && clk_rst_b == o.clk_rst_b && vref == o.vref && dac == o.dac &&
           asgn == o.asgn;   // status alone moving changes nothing in the lane
}

// A field of `width` bits at bit `lsb` of a Verilated wide port (32-bit words, word 0 lowest).
template <typename W>
static uint32_t field(const W& w, int lsb, int width) {
    uint32_t v = 0;
    for (int b = 0; b < width; ++b) {
        int k = lsb + b;
        v |= ((w[static_cast<size_t>(k / 32)] >> (k % 32)) & 1u) << b;
    }
    return v;
}

Byte::Byte() : ctx_(new VerilatedContext), top_(new Vrx_byte(ctx_.get())) {
    top_->rst_n = 0;
    top_->clk150 = 0;
    top_->ctl_clk = 0;
    top_->q0 = 0;
    top_->q1 = 0;
    top_->addr = 0;
    top_->wdata = 0;
    top_->we = 0;
    top_->eval();
}

Byte::~Byte() { top_->final(); }

void Byte::set_reset(bool asserted) {
    top_->rst_n = asserted ? 0 : 1;
    top_->eval();
}

Words lane_words(const Words& link, const std::array<uint8_t, kBits>& q1_prev) {
    Words out;
    for (size_t i = 0; i < static_cast<size_t>(kBits); ++i) {
        out.q0[i] = static_cast<uint8_t>(link.q0[i] & 15u);
        out.q1[i] = static_cast<uint8_t>(((q1_prev[i] & 1u) << 3) | ((link.q1[i] & 15u) >> 1));
    }
    return out;
}

void Byte::clk150_edge(const Words& w) {
    const Words lw = lane_words(w, q1_prev_);
    uint32_t q0 = 0, q1 = 0;
    for (int i = 0; i < kBits; ++i) {
        q0 |= static_cast<uint32_t>(lw.q0[static_cast<size_t>(i)]) << (4 * i);
        q1 |= static_cast<uint32_t>(lw.q1[static_cast<size_t>(i)]) << (4 * i);
        q1_prev_[static_cast<size_t>(i)] = static_cast<uint8_t>(w.q1[static_cast<size_t>(i)] & 1u);
    }
    top_->q0 = q0;
    top_->q1 = q1;
    top_->clk150 = 1;
    top_->eval();
    top_->clk150 = 0;
    top_->eval();
}

void Byte::ctl_edge() {
    top_->ctl_clk = 1;
    top_->eval();
    top_->ctl_clk = 0;
    top_->eval();
}

void Byte::set_port(uint16_t addr, uint32_t wdata, bool we) {
    top_->addr = addr & 0xFFFu;
    top_->wdata = wdata;
    top_->we = we ? 1 : 0;
}

uint32_t Byte::rdata() const { return top_->rdata; }
uint32_t Byte::status() const { return top_->status; }

Outputs Byte::outputs() const {
    Outputs o;
    o.dly_code = static_cast<int>(top_->dly_code);
    o.cal = top_->cal;
    o.odt_en_b = top_->odt_en_b;
    o.dqs_en = top_->dqs_en;
    o.dly_en = top_->dly_en;
    o.clk_rst_b = top_->clk_rst_b;
    o.status = top_->status;
    const uint64_t vr = top_->vref_code;
    for (int i = 0; i < kBits; ++i) {
        o.vref[static_cast<size_t>(i)] = static_cast<int>((vr >> (6 * i)) & 63u);
        for (int p = 0; p < 2; ++p) {
            for (int s = 0; s < 4; ++s)
                o.dac[static_cast<size_t>(i)][static_cast<size_t>(p)][static_cast<size_t>(s)] =
                    static_cast<int>(field(top_->dac_code, 48 * i + 24 * p + 6 * s, 6));
            o.asgn[static_cast<size_t>(i)][static_cast<size_t>(p)] =
                static_cast<uint16_t>(field(top_->asgn, 32 * i + 16 * p, 16));
        }
    }
    return o;
}

}  // namespace chosel::train
