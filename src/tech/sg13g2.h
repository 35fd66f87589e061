// IHP SG13G2 layers and the layout rules that the generator draws to, in nm.
#pragma once

#include <cstdint>
#include <string>

namespace sg13g2 {

struct Layer {
    int16_t layer;
    int16_t datatype;
    bool operator<(const Layer& other) const {
        return layer != other.layer ? layer < other.layer : datatype < other.datatype;
    }
    bool operator==(const Layer& other) const {
        return layer == other.layer && datatype == other.datatype;
    }
};

// drawing layers
constexpr Layer Activ{1, 0};
constexpr Layer GatPoly{5, 0};
constexpr Layer Cont{6, 0};
constexpr Layer nSD{7, 0};
constexpr Layer Metal1{8, 0};
constexpr Layer Metal1Pin{8, 2};
constexpr Layer Metal1Text{8, 25};
constexpr Layer Metal2{10, 0};
constexpr Layer Metal2Pin{10, 2};
constexpr Layer Metal2Text{10, 25};
constexpr Layer pSD{14, 0};
constexpr Layer Via1{19, 0};
constexpr Layer NWell{31, 0};
constexpr Layer prBoundary{189, 4};

// names as the technology LEF spells them
inline std::string lef_name(const Layer& layer) {
    if (layer == Metal1) return "Metal1";
    if (layer == Metal2) return "Metal2";
    if (layer == Via1) return "Via1";
    return "";
}

namespace rule {

// drawing grid
constexpr int64_t grid = 5;

// NWell
constexpr int64_t NW_a = 620;   // width
constexpr int64_t NW_b = 620;   // space
constexpr int64_t NW_c = 310;   // enclosure of P+Activ
constexpr int64_t NW_d = 310;   // space to N+Activ
constexpr int64_t NW_e = 240;   // enclosure of NWell tie
constexpr int64_t NW_f = 240;   // space to substrate tie

// Activ
constexpr int64_t Act_a = 150;  // width
constexpr int64_t Act_b = 210;  // space
constexpr int64_t Act_c = 230;  // drain/source extension

// GatPoly
constexpr int64_t Gat_a = 130;  // width
constexpr int64_t Gat_b = 180;  // space
constexpr int64_t Gat_c = 180;  // end cap over Activ
constexpr int64_t Gat_d = 70;   // space to Activ

// pSD
constexpr int64_t pSD_a = 310;  // width
constexpr int64_t pSD_b = 310;  // space
constexpr int64_t pSD_c = 180;  // enclosure of P+Activ in NWell
constexpr int64_t pSD_c1 = 30;  // enclosure of P+Activ in PWell
constexpr int64_t pSD_d = 180;  // space to N+Activ in PWell
constexpr int64_t pSD_d1 = 30;  // space to N+Activ in NWell
constexpr int64_t pSD_i = 300;  // enclosure of PFET gate
constexpr int64_t pSD_j = 300;  // space to NFET gate

// Cont
constexpr int64_t Cnt_a = 160;  // width, exact
constexpr int64_t Cnt_b = 180;  // space
constexpr int64_t Cnt_c = 70;   // Activ enclosure
constexpr int64_t Cnt_d = 70;   // GatPoly enclosure
constexpr int64_t Cnt_e = 140;  // Cont on GatPoly to Activ
constexpr int64_t Cnt_f = 110;  // Cont on Activ to GatPoly

// Metal1
constexpr int64_t M1_a = 160;   // width
constexpr int64_t M1_b = 180;   // space
constexpr int64_t M1_c1 = 50;   // end cap enclosure of Cont
constexpr int64_t M1_d_area = 90000;  // area in nm2

// Via1 and Metal2
constexpr int64_t V1_a = 190;   // width, exact
constexpr int64_t V1_b = 220;   // space
constexpr int64_t V1_c = 10;    // Metal1 enclosure
constexpr int64_t V1_c1 = 50;   // Metal1 endcap enclosure
constexpr int64_t M2_a = 200;   // width
constexpr int64_t M2_b = 210;   // space
constexpr int64_t M2_c = 5;     // enclosure of Via1
constexpr int64_t M2_c1 = 50;   // endcap enclosure of Via1

}  // namespace rule
}  // namespace sg13g2
