# vlnggen names the library .so

`ngspice vlnggen` takes the library name from the first argument ending in .v. With only .sv sources its loop leaves the name empty and it writes `.so` and `_obj_dir` in the build folder. The cosim target renames `.so` (or `verilated.so`, which the script intends) to iliq_cosim.so and fails if neither appears.

Fixed: the cosim target in rtl/Makefile renames the library and fails when it finds none.
