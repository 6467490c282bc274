# OpenVAF has no array parameters

- Seen: `parameter real tab[0:2] = '{1.0, 2.0, 3.0};` stops OpenVAF with "unexpected token '['", and `parameter real tab = {1.0, 2.0};` with a type mismatch.
- Cause: OpenVAF parses only scalar parameters.
- Fix: the frequency table of qvco.va is one scalar parameter per entry (fb_k), written one band to a row, with an analog function that interpolates a row. Analog functions can read module parameters, so the grid vc0 to vc10 stays a set of parameters too.
