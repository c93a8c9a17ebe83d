* tockchar test model file: a plain junction diode, no kit needed.
* The run-stage tests copy it into a temporary folder, include it from a deck
* and change one byte of the copy to show the cache key follows its contents.
.model dtest D(IS=1e-14 N=1.0 RS=10 CJO=1f)
