# vlnggen output name

`ngspice vlnggen` takes the name of its output from the first argument that ends in `.v`. With only `.sv` sources it wrote a hidden file named `.so`, and the d_cosim deck could not find the model.

The Makefile now links `homingtimer_cosim.sv` into `build/logic` as `homingtimer_cosim.v` and passes `-sv` to Verilator, so the model comes out as `build/logic/homingtimer_cosim.so`.
