// Ladder against a distributed line
#pragma once

#include <complex>
#include <istream>
#include <string>
#include <vector>

namespace meas::ladder {

using Complex = std::complex<double>;

struct Element {
    char kind;
    std::string name;
    std::string from;
    std::string to;
    double value;
};

// Hold the R, L and C of a two-port subcircuit, ground being node 0
struct Section {
    std::string name;
    std::string port_in;
    std::string port_out;
    std::vector<Element> elements;
};

struct Abcd {
    Complex a, b, c, d;
};

double spice_value(const std::string& text);
Section read_section(std::istream& in, const std::string& source, const std::string& name);
Section load_section(const std::string& path, const std::string& name);

Abcd section_abcd(const Section& section, double frequency);
Abcd power(const Abcd& matrix, int count);

// Build a line of count sections from the section's series Z (B) and shunt Y (C)
Abcd distributed_line(const Abcd& section, int count);

// Form S21 between a resistive source and load
Complex s21(const Abcd& matrix, double impedance);

struct Deviation {
    double frequency = 0;
    double ladder_loss_db = 0;
    double error_db = 0;
    double error_deg = 0;
};

Deviation deviation(const Section& section, int count, double impedance, double frequency);

}  // namespace meas::ladder
