# Model: the extracted comparison kept the spreading resistance

The body term is switched off against the extracted core, first by setting Mb's drive to zero. The 4.37 kohm spreading resistance stayed between body and GNDA, so in a negative stress Mn's drain junctions still returned their current through it, as in the schematic. The model's VDDA-to-GNDA peak at -2 kV was -5.11 V against -4.49 V on the extracted core (13.8%, tt), which is close to the schematic's -5.25 V.

Magic merges body with GNDA through the substrate, so the model now shorts the spreading resistance (1 mohm) as well as switching Mb off when it is compared with the extracted core. The error fell to 4.1% at tt and at most 6.4% over the four corners (model bench).
