.. ---------------------------------------------------------------------------
.. logic-package-order.rst    shared package broke the glob compile
.. ---------------------------------------------------------------------------

Shared package broke the glob compile
=====================================

The RX modules first imported a small constants package. Compiling with
``iverilog -g2012 rtl/*.sv`` failed with a syntax error in
``toulane_align.sv``, because the shell sorts that file ahead of the package
and Icarus needs a package before its first import. The package was removed,
and each module now carries the constants it uses as local parameters, so
any file order compiles.
