# Report testbench parameter lost to a subcircuit of the same name

The report testbench first swept the core rail through a parameter named `core`, which ngspice stopped on with "Undefined parameter [core]" before any run. A two-line deck showed the cause: numparam does not resolve a `.param` whose name is also a subcircuit's name, and the deck includes the `core` subcircuit. The rail parameter was renamed `supply`. Parameters in the testbenches must not reuse a subcircuit's name.
