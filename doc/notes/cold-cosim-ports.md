# Verilated logic and d_cosim's port vectors

- Seen: ngspice's vlnggen script names the library after the first source whose name ends in .v. Given the wrapper and rtl/*.sv, it wrote a library called `.so`. Its shim (verilator_shim.cpp, read in the installed ngspice) sets and reads each port bit as `1 << i` on an int, so a vector of more than 32 bits would read the wrong bits, and donq_ctrl has 42 output bits. Verilator also lists the ports in the model class by width class before declaration order: a 16-bit input declared first came after a 32-bit output.
- Cause: the script and the shim were written for small Verilog examples with one-bit and narrow ports.
- Fix: model/cosim/build.py runs the same steps itself (Verilator to C++, the port headers from the model class, the build with ngspice's own shim, then one shared library). The wrapper has one input vector (10 bits) and two output vectors (18 and 24 bits), both in Verilator's 32-bit class, so they stay in declaration order. The build compares the headers it writes with the order that model/coldstart.sp uses and stops on any difference. Each run also checks the four trim codes against duty_sar's expected result, which a bit order error would break.
