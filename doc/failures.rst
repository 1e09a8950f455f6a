.. ---------------------------------------------------------------------------
.. failures.rst  design failures met while building the PLL
.. ---------------------------------------------------------------------------

Design failures
===============

Each entry is a block or bench that did not work when first run, with the
cause found and the fix made. The run that showed it is named.

