#pragma once

#include <stdexcept>
#include <string>

namespace unripple {

// every message is one line that names the problem and the thing at fault
class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}
