* The core is simulated from its schematic, so pa_top adds the drawn core's port wiring.
.param core_wiring=1
