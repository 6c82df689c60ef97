# model: first register write lost after reset

## What failed

The first calibration run around the Verilated logic never left OFF. STATUS read 0x00 for 800 µs of logic time, although clk_logic ran at 62.5 MHz and the enable write had been driven onto the port.

## Cause

The model released rst_n and drove the CTRL write on the same falling edge of clk_logic. The logic synchronises rst_n over two of its own cycles, so its registers were still held in reset at the rising edge that sampled the write.

## Fix

The model's register port waits four clk_logic cycles after releasing rst_n before it drives the first access.
