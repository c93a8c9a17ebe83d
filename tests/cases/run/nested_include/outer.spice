* tockchar test model file: holds no model itself, only an .include by a
* relative path (resolved against this file's folder, as ngspice does) of the
* file that holds the diode model. The run-stage tests copy this folder into a
* temporary one and edit the nested file to show the cache key follows it.
.include models/diode_model.spice
