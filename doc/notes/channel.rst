Channel ladder
==============

The first ngspice ladder of the channel gave its T sections the line capacitance at the top of
the fitted band (40 GHz) and fitted the lumped loss branches to the size of the shunt
admittance. Its pulse missed the FFT of the model's S21 by 3.4 percent of the peak on the first
cursors, and more sections did not reduce the miss.

The dielectric conductance at 16 GHz came out 30 percent low. A series R-C branch whose pole is
above the band adds capacitance inside it, which the fit could not accept, so no branch could
supply the loss near the band edge. The fit also weighted its error by the size of the
admittance, of which the conductance is only about 2 percent. Moving the T capacitance to
infinite frequency restored the loss but left 9 percent of the capacitance lumped, and lumps
repeated every section reflect coherently where a section is half a wavelength (5.4 GHz for 16
sections of 14 mm), so that cut needed more than 64 sections.

Both fits are now weighted by their loss term (resistance or conductance), and the T sections
carry the capacitance at 130 GHz, so the lumps hold mostly the dispersion inside the band. With
32 sections the ladder stays within 0.01 of the model's S21 up to 30 GHz, and the ngspice pulse
is within 0.5 percent of the peak on cursors -1 to +5. The miss was found by the pulse
comparison in the channel tests, on the nominal model, since the channel has no corners.
