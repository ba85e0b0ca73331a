// Test support
#pragma once

#include <gtest/gtest.h>

#include <string>

#include "core/types.h"

// Root of the source tree, which holds the test cases and fixtures
std::string source_dir();

// Message of the zulu::Error thrown by a call, or a test failure
template <typename Call>
std::string error_of(Call call) {
  try {
    call();
  } catch (const zulu::Error& error) {
    return error.what();
  }
  ADD_FAILURE() << "no zulu::Error thrown";
  return "";
}
