// Techmap rule written per run: the generic gate becomes the one Liberty cell.
module \{gate} ({ports});
  {cell} _TECHMAP_REPLACE_ ({connections});
endmodule
