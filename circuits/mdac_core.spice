* MDAC core

.subckt mdac_core VDD VSS EN IBIAS INP INN REFP REFN VCM OUTP OUTN PHI1E PHI1EB PHI1D PHI1DB PHI2 PHI2B SA SAB XA XAB SB SBB XB XBB

* OTA, the P-side summing node drives the inverting input of OUTP
XOTA VDD VSS EN ENB IBIAS SUMN SUMP OUTP OUTN CMCTRL ota_fc

XCMFB VDD VSS ENB OUTP OUTN VCM IBIAS CMCTRL PHI1E PHI1EB PHI2 PHI2B cmfb_sc

XARRAY VDD VSS INP INN REFP REFN VCM SUMP SUMN OUTP OUTN PHI1E PHI1EB PHI1D PHI1DB PHI2 PHI2B SA SAB XA XAB SB SBB XB XBB cap_array

.ends mdac_core
