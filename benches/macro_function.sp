TWILA transfer of the drawn macro at default codes, 5 to 500 V in 21 steps even in log
* twila comes from the macro's extraction, so circuit/twila.spice is not included
.include harness.spice
.include function_run.spice
