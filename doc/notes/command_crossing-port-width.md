# Command crossing: synchroniser one bit too wide

The synchroniser for the host commands was declared 8 bits wide for 7 bits of commands. read_slang with its default warnings and yosys synthesised it without a message, and only iverilog reported the padded port. The width was corrected. Verilator, which builds the d_cosim library, treats such width warnings as errors, so the library build also catches this kind of slip.
