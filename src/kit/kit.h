#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace adapt::kit {

struct KitError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Corner {
    std::string name;
    std::string process;     // tt, ss, ff
    double vdd = 0;
    double temp = 0;         // degrees C
    std::string group;       // ci, release, extra
    double reltol = 1e-5;    // the deck's, tighter where the tight run needs it
};

struct Supply {
    std::string pin;
    bool high = false;       // tied to vdd, else ground
    std::string pgType;
    std::string relatedBias;
};

struct Kit {
    std::string name;
    std::string libraryPrefix;
    std::string netlist;                 // every path with $PDK_ROOT expanded
    std::string lef;
    std::string modelLibrary;
    std::map<std::string, std::string> sections;   // process -> .lib section
    std::string spiceinit;               // empty when not needed
    std::vector<std::string> search;     // folders for relative includes
    std::map<std::string, std::string> environment;
    std::vector<Supply> supplies;
    std::string headerLiberty;
    std::map<std::string, std::string> shippedLiberty;   // corner -> file
    bool pgPins = false;
    std::vector<Corner> corners;

    const Corner& corner(const std::string& cornerName) const;
    // First corner in the kit file, sampled cold
    const Corner& anchor() const;
    // corner's shipped Liberty, else header
    std::string indexLiberty(const std::string& cornerName) const;
};

// Reads kits/NAME.toml under root
Kit load(const std::string& root, const std::string& name);

std::string expand(const std::string& path);   // $PDK_ROOT and $HOME

// ff group of a flip-flop and the netlist nodes that hold its state
struct Flop {
    std::string state = "IQ";
    std::string stateNegated = "IQ_N";
    std::string clockedOn;           // a clock pin, rising edge
    std::string nextState;
    std::string clear;               // empty without one; true where the flop clears
    // .nodeset nodes of the kit netlist, inside the cell, at the state and at its complement. The
    // master latch holds the state while the clock is high, the slave while it is low.
    struct Latch {
        std::string state, negated;
    };
    Latch master, slave;
};

struct Cell {
    std::string name;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::map<std::string, std::string> functions;   // output -> Liberty function
    std::map<std::string, std::string> threeState;  // output -> Liberty three_state, true where it floats
    std::vector<double> extraLoads;                 // in farads
    std::vector<std::string> gridCorners;           // corners with dense truth grids
    bool gridEveryUnit = false;                     // else first unit per pin
    double reltol = 1e-5;                           // the deck's, lower where the tight run needs it
    bool sequential = false;
    Flop flop;                                      // when sequential
};

std::vector<Cell> loadCells(const std::string& root, const std::string& kitName);
const Cell& findCell(const std::vector<Cell>& cells, const std::string& name);

std::vector<std::string> subcircuitPorts(const std::string& netlist, const std::string& cell);

// LEF area in um^2
double lefArea(const std::string& lef, const std::string& cell);

}  // namespace adapt::kit
