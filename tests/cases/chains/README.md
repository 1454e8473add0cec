# Chain test inputs

`chain_small.toml` and `chains.json` are written for the tests. The delays in `chains.json` stand in for ngspice runs and belong to the made-up tables of the test library. `report.txt` is generated: it is the report of `sta/chain.tcl` on `chain_small.toml` at its ring slew with the test library of tests/test_chains.cpp, copied by `make_report.sh`. It carries no title line, because the report reader refuses any line that OpenSTA does not write.
