// Stage 2, column placement: where each stack sits in x, which way its
// fingers face, and the order of the stacks in a row: neighbours either share
// a diffusion column (same net on both sides) or leave a diffusion break.
// Also declares each stack's gate contact choices (side, present, outer
// track), since they are per-stack variables of the same loop.
#pragma once
#include "ctx.hpp"
#include <map>
#include <tuple>

namespace bd {

// Declares ns (1..maxSites, fixed to c.sites if set) and the width term.
Frame declareFrame(Smt& smt, const CellDesc& c, const Template& T, const std::vector<Stack>& stacks, int grid);

// Per stack s:
//   X  x of its first gate centre (grid units)
//   FN, FP  flip of the N / P finger (false: the left column is the source)
//   PL  gate contact left of the stack;  HP  it has a gate contact (or tie)
//   PD  the contact sits on the outer track of its row;  HG, HL  HP and not PD, HP and PD
//   D   its rank in the gate's connection tree (see connect.hpp)
//   CX  band model only (empty otherwise): the gate contact's x, anywhere
//       from one site left of the stack to one site right of it
// A bare diffusion: in row `half` stack l sits left of stack r and their
// facing columns are one diffusion of a series net, no contact (variable `on`)
struct Merge { int l, r, half; std::string on; };
struct StackVars {
  std::vector<std::string> X, FN, FP, PL, HP, PD, HG, HL, D, CX;
  std::vector<Merge> merges;
  // (s, half, column) -> the merges that leave that column bare
  std::map<std::tuple<int, int, int>, std::vector<std::string>> bare;
};
StackVars declareStacks(const Ctx& x);
// Band model: the name of stack s's gate-contact track gt{s} (declared by the
// band tracks stage; the poly stage names it before, which the .smt2 allows:
// every declaration precedes every assertion)
std::string gateTrack(int s);

// Input pins that the devices treat alike (swapping two maps the device list
// onto itself), grouped in classes of two or more, in pin order.
std::vector<std::vector<std::string>> alikeInputs(const CellDesc& c);
// Symmetry-breaking assertions (the models are mirror-symmetric): one pair of
// stacks keeps its order, and stacks gated by alike pins keep the pins' order.
// Each keeps at least one solution of every width and wiring.
std::vector<std::string> symmetryBreaks(const Ctx& x, const StackVars& v);

// The nets of column j (0..nf) of finger f, flipped when `flip`
Cands colNet(const Nets& nets, const Finger* f, const std::string& flip, int j);
// x (grid units) of column j of stack s
std::string colX(const Ctx& x, const StackVars& v, int s, int j);
// the condition that two columns carry the same net
std::string sameNet(const Cands& a, const Cands& b);

// Stacks s < t sharing a row: an order variable o{s}_{t}, and in each row
// either a shared column (same net), a bare diffusion of a series net
// (mg{l}_{r}_{half}, gates at least the poly space apart) or a diffusion break.
void orderPair(const Ctx& x, StackVars& v, int s, int t);
// A bare diffusion is drawn from one gate to the next: no other stack of its
// row may sit between the two (after every orderPair)
void bareRunsAlone(const Ctx& x, const StackVars& v);
// the condition that column j of row `half` of stack s has no contact
std::string bareColumn(const StackVars& v, int s, int half, int j);
}  // namespace bd
