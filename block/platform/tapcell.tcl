# ucTAP along every row. Each template cell already ties its own rings at both
# rails, so the taps add contacts only; no end caps, which the library has not.
cut_rows
tapcell -distance 20 -tapcell_master ucTAP
