"""The behavioural model of mirail: Verilog-A modules under model/, their fits and runs."""
