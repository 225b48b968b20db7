// Shapes of one cell, in nm, with the kit's GDS layer numbers.
#pragma once
#include <string>
#include <vector>

namespace bd {

struct Layer { int layer, datatype; const char* lefName; };
// sg13g2.lyp layer numbers
constexpr Layer kActiv{1, 0, ""}, kGatPoly{5, 0, ""}, kCont{6, 0, ""}, kPSD{14, 0, ""},
    kNWell{31, 0, ""}, kMetal1{8, 0, "Metal1"}, kMetal1Pin{8, 2, "Metal1"}, kMetal1Text{8, 25, ""},
    kVia1{19, 0, ""}, kMetal2{10, 0, "Metal2"}, kMetal2Pin{10, 2, "Metal2"}, kVia2{29, 0, ""},
    kMetal3{30, 0, "Metal3"}, kMetal3Pin{30, 2, "Metal3"}, kMetal3Text{30, 25, ""}, kPrBoundary{189, 0, ""};

struct Box {
  int x0, y0, x1, y1;
  int w() const { return x1 - x0; }
  int h() const { return y1 - y0; }
};
struct Shape { Layer l; Box b; std::string net; };  // net: "" for no net
struct Label { Layer l; int x, y; std::string text; };

struct CellLayout {
  std::string name, cls;
  std::vector<std::string> biases;
  int width = 0, height = 0;
  std::vector<Shape> shapes;
  std::vector<Label> labels;
  std::vector<std::pair<std::string, std::string>> pins;  // name, direction
  void add(const Layer& l, Box b, const std::string& net = "") { shapes.push_back({l, b, net}); }
};
}  // namespace bd
