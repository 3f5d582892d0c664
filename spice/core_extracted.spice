* The core is simulated from its extraction, which carries its own wiring.
.param core_wiring=0
