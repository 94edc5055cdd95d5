// A source for the ccache test: compiled in two folders under two locales.
#include <string>

std::string unit_name() { return "unit"; }
