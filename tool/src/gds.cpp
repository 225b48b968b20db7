#include "gds.hpp"
#include "error.hpp"
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>

namespace bd {
namespace {
struct Out {
  std::string s;
  void u16(int v) { s += char((v >> 8) & 0xff); s += char(v & 0xff); }
  void i32(int32_t v) {
    uint32_t u = (uint32_t)v;
    for (int k = 3; k >= 0; --k) s += char((u >> (8 * k)) & 0xff);
  }
  void rec(int type, int dtype, int payload) { u16(4 + payload); s += char(type); s += char(dtype); }
  void shorts(int type, std::initializer_list<int> v) {
    rec(type, 2, 2 * (int)v.size());
    for (int x : v) u16(x);
  }
  void str(int type, std::string t) {
    if (t.size() % 2) t += '\0';
    rec(type, 6, (int)t.size());
    s += t;
  }
  // GDSII 8-byte excess-64 base-16 real
  void real8(double v) {
    uint64_t out = 0;
    if (v != 0) {
      int sign = v < 0;
      if (sign) v = -v;
      int e = 0;
      while (v >= 1) { v /= 16; ++e; }
      while (v < 1.0 / 16) { v *= 16; --e; }
      uint64_t mant = (uint64_t)std::llround(v * std::pow(2.0, 56));
      if (mant >> 56) { mant >>= 4; ++e; }
      out = ((uint64_t)sign << 63) | ((uint64_t)(e + 64) << 56) | mant;
    }
    for (int k = 7; k >= 0; --k) s += char((out >> (8 * k)) & 0xff);
  }
};
}  // namespace

std::string gdsBytes(const CellLayout& c) {
  Out o;
  o.shorts(0x00, {600});                                             // HEADER
  o.shorts(0x01, {2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0});        // BGNLIB
  o.str(0x02, "budrift");                                            // LIBNAME
  o.rec(0x03, 5, 16); o.real8(1e-3); o.real8(1e-9);                 // UNITS
  o.shorts(0x05, {2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0});        // BGNSTR
  o.str(0x06, c.name);                                               // STRNAME
  for (const Shape& sh : c.shapes) {
    const Box& b = sh.b;
    o.rec(0x08, 0, 0);                                               // BOUNDARY
    o.shorts(0x0D, {sh.l.layer});
    o.shorts(0x0E, {sh.l.datatype});
    o.rec(0x10, 3, 40);                                              // XY
    int pts[5][2] = {{b.x0, b.y0}, {b.x1, b.y0}, {b.x1, b.y1}, {b.x0, b.y1}, {b.x0, b.y0}};
    for (auto& p : pts) { o.i32(p[0]); o.i32(p[1]); }
    o.rec(0x11, 0, 0);                                               // ENDEL
  }
  for (const Label& t : c.labels) {
    o.rec(0x0C, 0, 0);                                               // TEXT
    o.shorts(0x0D, {t.l.layer});
    o.shorts(0x16, {t.l.datatype});                                  // TEXTTYPE
    o.rec(0x10, 3, 8); o.i32(t.x); o.i32(t.y);
    o.str(0x19, t.text);                                             // STRING
    o.rec(0x11, 0, 0);
  }
  o.rec(0x07, 0, 0);                                                 // ENDSTR
  o.rec(0x04, 0, 0);                                                 // ENDLIB
  return o.s;
}

void writeFileAtomic(const std::string& path, const std::string& bytes) {
  std::string tmp = path + ".tmp";
  {
    std::ofstream f(tmp, std::ios::binary);
    if (!f) fail(path, "cannot write");
    f.write(bytes.data(), (std::streamsize)bytes.size());
    if (!f) fail(path, "write failed");
  }
  if (std::rename(tmp.c_str(), path.c_str()) != 0) fail(path, "cannot move into place");
}
}  // namespace bd
