"""boaflash measurement code: the detector's law, its photocurrent staircase and the transition finder."""
