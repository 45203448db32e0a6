* ------------------------------------------------------------------
* lna_ports.inc  50 ohm ports of the LNA
* ------------------------------------------------------------------
* Each port ties its pad to ground through 50 ohm at DC, so the LNA
* must block DC at in and out.
Vin     in    0   dc 0 ac 1 portnum 1 z0 50
Vout    out   0   dc 0 ac 0 portnum 2 z0 50
