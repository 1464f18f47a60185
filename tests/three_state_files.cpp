// Writes the unit tests' three-state buffer as FOLDER/fw_ebuf_test.lib and FOLDER/fw_ebuf_test.v

#include <exception>
#include <filesystem>
#include <iostream>

#include "liberty/header.hpp"
#include "liberty/writer.hpp"
#include "three_state.hpp"
#include "verilog/model.hpp"

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: farwire_three_state_files FOLDER\n";
        return 2;
    }
    try {
        const std::filesystem::path folder = argv[1];
        const auto header = farwire::liberty::read_header(std::filesystem::path(FARWIRE_TEST_CASES) / "liberty" / "header_pf.lib");
        const auto library = farwire::test::three_state_library(header);
        farwire::liberty::write_library(folder / "fw_ebuf_test.lib", library);
        farwire::verilog::write_verilog_model(folder / "fw_ebuf_test.v", library.cells.front());
    } catch (const std::exception& failure) {
        std::cerr << "farwire_three_state_files: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}
