// Keesh model command line
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace keesh {

int model_main(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace keesh
