# Plates floated to the supply between conversions

Between conversions nothing sinks current from the plates, so the PMOS loads and leakage carried
them to vdd. A conversion then started with the plates 0.4 V above vcm. An NMOS switch to vcm
(0.8 V) was too weak to pull them back, with about 0.4 V of gate drive at tt and less at ss_cold.

Fix: while the plates are equalized the loads are switched off through the chopper, and PMOS
switches tie both plates to vcm.
