// The registers the host reads and writes, bit for bit as the logic design's register map.
#include <cstdio>
#include <string>

#include "host.h"

namespace chosel {
namespace host {

static std::string hex(uint32_t w) {
    char buf[16];
    std::snprintf(buf, sizeof buf, "0x%08X", static_cast<unsigned>(w));
    return buf;
}

static void range(const char* reg, const char* field, int v, int lo, int hi) {
    if (v < lo || v > hi)
        throw Error(std::string(reg) + ": " + field + " " + std::to_string(v) + " is outside " +
                    std::to_string(lo) + ".." + std::to_string(hi));
}

// A word read back must have nothing set outside its fields.
static void fields_only(const char* reg, uint32_t w, uint32_t mask) {
    if (w & ~mask)
        throw Error(std::string(reg) + ": word " + hex(w) + " has bits " + hex(w & ~mask) +
                    " set outside its fields");
}

static void index(const char* reg, int i, int p, int s, int ns) {
    range(reg, "bit", i, 0, kBits - 1);
    range(reg, "phase", p, 0, 1);
    range(reg, ns == kSlicers ? "slicer" : "cloud", s, 0, ns - 1);
}

uint32_t addr_vref(int i) {
    range("VREF", "bit", i, 0, kBits - 1);
    return 0x010u + static_cast<uint32_t>(i);
}
uint32_t addr_dac(int i, int p, int s) {
    index("DAC", i, p, s, kSlicers);
    return 0x040u + static_cast<uint32_t>(8 * i + 4 * p + s);
}
uint32_t addr_asgn(int i, int p) {
    range("ASGN", "bit", i, 0, kBits - 1);
    range("ASGN", "phase", p, 0, 1);
    return 0x0C0u + static_cast<uint32_t>(2 * i + p);
}
uint32_t addr_calres(int i, int p, int s) {
    index("CALRES", i, p, s, kSlicers);
    return 0x080u + static_cast<uint32_t>(8 * i + 4 * p + s);
}
uint32_t addr_scan(int i, int p, int c) {
    index("SCAN", i, p, c, kClouds);
    return 0x100u + static_cast<uint32_t>(32 * i + 16 * p + c);
}

// SCAN: [5:0] centre, [13:8] edge, [21:16] vref code, [25:24] slicer, [28] in reach,
// [29] measured, [30] clipped low, [31] clipped high.
static constexpr uint32_t kScanMask = 0x3Fu | 0x3Fu << 8 | 0x3Fu << 16 | 0x3u << 24 | 0xFu << 28;

ScanWord decode_scan(uint32_t w) {
    fields_only("SCAN", w, kScanMask);
    ScanWord s;
    s.centre = static_cast<int>(w & 0x3F);
    s.edge = static_cast<int>(w >> 8 & 0x3F);
    s.vref_code = static_cast<int>(w >> 16 & 0x3F);
    s.slicer = static_cast<int>(w >> 24 & 0x3);
    s.in_reach = w >> 28 & 1;
    s.measured = w >> 29 & 1;
    s.clipped_low = w >> 30 & 1;
    s.clipped_high = w >> 31 & 1;
    return s;
}

uint32_t encode_scan(const ScanWord& s) {
    range("SCAN", "centre", s.centre, 0, 63);
    range("SCAN", "edge", s.edge, 0, 63);
    range("SCAN", "vref code", s.vref_code, 0, 63);
    range("SCAN", "slicer", s.slicer, 0, 3);
    return static_cast<uint32_t>(s.centre) | static_cast<uint32_t>(s.edge) << 8 |
           static_cast<uint32_t>(s.vref_code) << 16 | static_cast<uint32_t>(s.slicer) << 24 |
           static_cast<uint32_t>(s.in_reach) << 28 | static_cast<uint32_t>(s.measured) << 29 |
           static_cast<uint32_t>(s.clipped_low) << 30 | static_cast<uint32_t>(s.clipped_high) << 31;
}

// CALRES: [5:0] code, [8] outside 1..62.
CalWord decode_calres(uint32_t w) {
    fields_only("CALRES", w, 0x3Fu | 1u << 8);
    CalWord c;
    c.code = static_cast<int>(w & 0x3F);
    c.outside = w >> 8 & 1;
    return c;
}

uint32_t encode_calres(const CalWord& c) {
    range("CALRES", "code", c.code, 0, 63);
    return static_cast<uint32_t>(c.code) | static_cast<uint32_t>(c.outside) << 8;
}

// VREF, DAC: [5:0] code.
int decode_vref(uint32_t w) {
    fields_only("VREF", w, 0x3F);
    return static_cast<int>(w);
}
uint32_t encode_vref(int code) {
    range("VREF", "code", code, 0, 63);
    return static_cast<uint32_t>(code);
}
int decode_dac(uint32_t w) {
    fields_only("DAC", w, 0x3F);
    return static_cast<int>(w);
}
uint32_t encode_dac(int code) {
    range("DAC", "code", code, 0, 63);
    return static_cast<uint32_t>(code);
}

// ASGN: [15:0], a[2h+1:2h] the slicer of history h.
uint16_t decode_asgn(uint32_t w) {
    fields_only("ASGN", w, 0xFFFF);
    return static_cast<uint16_t>(w);
}
uint32_t encode_asgn(uint16_t a) { return a; }

// SCANLIM: [5:0] lowest, [13:8] highest vref code.
ScanLimits decode_scanlim(uint32_t w) {
    fields_only("SCANLIM", w, 0x3Fu | 0x3Fu << 8);
    return ScanLimits{static_cast<int>(w & 0x3F), static_cast<int>(w >> 8 & 0x3F)};
}
uint32_t encode_scanlim(const ScanLimits& l) {
    range("SCANLIM", "lowest code", l.lo, 0, 63);
    range("SCANLIM", "highest code", l.hi, 0, 63);
    if (l.lo > l.hi)
        throw Error("SCANLIM: lowest code " + std::to_string(l.lo) + " is above the highest, " +
                    std::to_string(l.hi));
    return static_cast<uint32_t>(l.lo) | static_cast<uint32_t>(l.hi) << 8;
}

}  // namespace host
}  // namespace chosel
