TWILA transfer at default codes, 5 to 500 V in 21 steps even in log
.include ../circuit/twila.spice
.include harness.spice
.include function_run.spice
