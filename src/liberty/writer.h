#pragma once

#include <map>
#include <string>
#include <vector>

#include "liberty/header.h"
#include "table/table.h"

namespace adapt::liberty {

struct TimingGroup {
    std::string relatedPin;
    std::string sense;                  // positive_unate, negative_unate, non_unate
    std::string type = "combinational";
    std::string when;                   // empty for a default group
    std::string sdfCond;
    // delay tables, values in seconds
    std::map<std::string, table::Table> tables;
};

struct Pin {
    std::string name;
    std::string direction;              // input, output
    double capacitance = 0, riseCapacitance = 0, fallCapacitance = 0;   // farads, inputs
    std::string function;               // outputs only
    bool clock = false;                 // inputs that clock a flip-flop
    std::string threeState;             // three-state outputs, with their capacitance driver off
    double maxCapacitance = 0;          // farads, outputs
    double maxTransition = 0;           // in seconds
    std::string relatedPower, relatedGround;
    std::vector<TimingGroup> timing;
};

struct PgPin {
    std::string name;
    std::string type;                   // primary_power, primary_ground, nwell, pwell
    std::string relatedBias;            // VPB or VNB on sky130
};

// ff group of a flip-flop
struct Flop {
    std::string state, stateNegated;    // IQ, IQ_N
    std::string clockedOn, nextState;
    std::string clear;                  // none when empty
};

struct Cell {
    std::string name;
    double area = 0;                    // in um^2
    std::vector<PgPin> pgPins;
    std::vector<Flop> flops;            // one for a flip-flop
    std::vector<Pin> pins;
};

struct Library {
    std::string name;
    Header header;
    std::string corner;
    double process = 1;
    double voltage = 0;                 // in volts
    double temperature = 0;             // degrees C
    std::vector<std::pair<std::string, double>> voltageMap;
    std::vector<std::string> comments;
    std::vector<Cell> cells;
};

// SI values in header units
std::string write(const Library& library);

}  // namespace adapt::liberty
