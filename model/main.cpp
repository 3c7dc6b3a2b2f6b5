// Keesh model
#include <iostream>
#include <string>
#include <vector>

#include "cli.hpp"

int main(int argc, char** argv) {
    std::vector<std::string> arguments(argv + 1, argv + argc);
    return keesh::model_main(arguments, std::cout, std::cerr);
}
