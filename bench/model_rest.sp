* model_rest: the whole macro at rest, for the real-number model (kaumix/model.py writes the control
* lines after it): at each TRIM code an .op for the core current (the quad's collector currents) and the
* quad collectors' level; at code 8 an .ac from the LO's EMF to the quad bases at 1 GHz. RF sources off,
* LO EMF halves of 0.5 V ac in antiphase (1 V differential).
.include networks.inc
.include macro.inc
.include ../spice/kaumix.spice
vrfp rfe_p 0 dc 0
vrfn rfe_n 0 dc 0
vlop loe_p 0 dc 0 ac 0.5
vlon loe_n 0 dc 0 ac 0.5 180
* 1 Tohm from every node to VSS (3 pA at 3 V): without it the operating point at code 7, slow_cold
* ends in NaN, and every one after it
.options rshunt=1e12
