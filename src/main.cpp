// ---------------------------------------------------------------------------
// main.cpp  keld command line
// ---------------------------------------------------------------------------
#include <iostream>

#include <CLI/CLI.hpp>

int main(int argc, char** argv) {
    CLI::App app{"KELD, Kit for End-of-Life Derates"};
    app.require_subcommand(1);
    CLI11_PARSE(app, argc, argv);
    return 0;
}
