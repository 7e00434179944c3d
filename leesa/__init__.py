"""LEESA: sizes current-mode SRAM read paths on IHP SG13G2."""
