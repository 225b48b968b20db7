#include "folding.hpp"
#include "error.hpp"
#include "lef.hpp"
#include <algorithm>

namespace bd {

Nets netsOf(const CellDesc& c) {
  Nets n;
  for (auto& p : c.pins) { n.id[p.name] = (int)n.name.size(); n.name.push_back(p.name); }
  for (auto& m : c.nets) { n.id[m] = (int)n.name.size(); n.name.push_back(m); }
  // row cells only: an SI slice keeps its series nodes contacted (si_dco_bank_lo's S0
  // would run bare, clean at the same width, but its extracted views would shift)
  for (auto& m : c.cls == "core" ? c.nets : std::vector<std::string>{}) {
    int terms = 0, pmos = 0;
    bool ok = true;
    for (auto& d : c.devices) {
      ok &= d.g != m && !(d.d == m && d.s == m);
      if (d.d == m || d.s == m) { ++terms; pmos += d.pmos; ok &= d.nf == 1; }
    }
    if (ok && terms == 2 && pmos % 2 == 0) n.series.insert(n.of(m));
  }
  return n;
}

// one finger shape per device: w is the width of each of its nf fingers
static std::vector<Finger> fingersOf(const CellDesc& c, const Rules& r, const Template& T) {
  std::vector<Finger> fingers;
  for (auto& m : c.devices) {
    std::string where = c.path + ":" + std::to_string(m.line) + ": ";
    int w = m.w / m.nf;
    if (w < r.act_w || w < 2 * r.cnt_act_encl + r.cnt_w)
      throw Error(where + m.name + ": finger width " + um(w) + " um is below one contact row");
    int maxW = m.pmos ? T.pActTopMax - T.pActBot : T.nActTop - T.nActBotMin;
    if (w > maxW) throw Error(where + m.name + ": finger width " + um(w) + " um exceeds the row (" + um(maxW) + " um); use nf");
    if (m.l < r.gat_w || (m.l / 2) % r.grid || m.l % 2)
      throw Error(where + m.name + ": l must be >= " + um(r.gat_w) + " um and a multiple of " + um(2 * r.grid) + " um");
    fingers.push_back({&m, w, m.nf});
  }
  return fingers;
}

// Each N finger takes the first free P finger with the same gate, length and
// finger count (never a rail gate, never a device marked alone); the P
// fingers left over stand alone.
static std::vector<Stack> pairByGate(const CellDesc& c, const std::vector<Finger>& fingers) {
  std::vector<Stack> stacks;
  std::vector<const Finger*> ns, ps;
  for (auto& f : fingers) (f.m->pmos ? ps : ns).push_back(&f);
  std::vector<bool> pUsed(ps.size());
  for (auto* n : ns) {
    Stack s;
    s.N = n; s.gate = n->m->g; s.L = n->m->l;
    for (size_t j = 0; j < ps.size(); ++j)
      if (!pUsed[j] && ps[j]->m->g == s.gate && ps[j]->m->l == s.L && ps[j]->nf == n->nf && !c.isRail(s.gate) &&
          !n->m->alone && !ps[j]->m->alone) {
        pUsed[j] = true; s.P = ps[j]; break;
      }
    stacks.push_back(s);
  }
  for (size_t j = 0; j < ps.size(); ++j)
    if (!pUsed[j]) { Stack s; s.P = ps[j]; s.gate = ps[j]->m->g; s.L = ps[j]->m->l; stacks.push_back(s); }
  return stacks;
}

// gate-to-contact distances, finger span and gate contact offsets
static void sizeStack(Stack& s, const CellDesc& c, const Rules& r, const Template& T) {
  s.dGC = s.L / 2 + r.cnt_to_gate + r.cnt_w / 2;
  s.nf = (s.N ? s.N : s.P)->nf;
  s.span = 2 * (s.nf - 1) * s.dGC;  // fingers share their inner contact columns
  // the gate contact sits off the gate centre, far enough that a strap in the
  // opposite column keeps the Metal1 space
  s.padOff = std::max(0, T.strapHalf + r.m1_s + r.cnt_w / 2 - s.dGC);
  // under the N row the contact's Metal1 takes its endcaps in x, and the
  // neighbour there is a rail strap
  s.padOffLow = std::max(0, T.railStrapHalf + r.m1_s + r.cnt_w / 2 + r.m1_endcap - s.dGC);
  s.cntHalf = r.cnt_w / 2;
  s.cntEncl = r.cnt_gat_encl;
  if (s.gate == "VDD" || s.gate == "VSS") {
    s.tie = s.gate == "VDD" ? 1 : -1;
    if ((s.tie > 0 && s.P) || (s.tie < 0 && s.N))
      throw Error(c.path + ": gate tied to " + s.gate + " needs the opposite row free (device " +
                  (s.N ? s.N->m->name : s.P->m->name) + ")");
  }
}

Folding foldDevices(const CellDesc& c, const Rules& r, const Template& T) {
  Folding f;
  f.fingers = fingersOf(c, r, T);
  f.stacks = pairByGate(c, f.fingers);
  for (auto& s : f.stacks) sizeStack(s, c, r, T);
  return f;
}

std::array<bool, 2> outerTracksFree(const std::vector<Finger>& fingers, const Template& T) {
  std::array<bool, 2> ok{true, true};
  for (auto& f : fingers)
    if (f.w > (f.m->pmos ? T.highMaxPW : T.lowMaxNW)) ok[f.m->pmos ? 1 : 0] = false;
  return ok;
}
}  // namespace bd
