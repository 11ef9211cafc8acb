Design failures
===============

Each entry is a failure met while bringing the circuit up, with its cause and the fix that the design
now carries.
