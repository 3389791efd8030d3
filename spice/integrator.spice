.subckt integrator vdda vssa tap tapref cal int_reset int_reset_b phi1e phi1e_b phi1 phi1_b phi2 phi2_b refp refn vcmi vcmo vbp vbpc vbnc vbn outp outn

xfront vdda vssa tap tapref cal phi1e phi1e_b phi1 phi1_b phi2 phi2_b refp refn vcmi sump sumn frontend

* Positive input lowers sump, so sump drives the inverting input.
xota vdda vssa sumn sump outp outn vbp vbpc vbnc vbn vcmo phi1 phi1_b phi2 phi2_b int_reset int_reset_b ota
xfb vdda vssa sump sumn outp outn vcmi int_reset int_reset_b integrator_feedback
.ends integrator


.subckt integrator_feedback vdda vssa sump sumn outp outn vcmi int_reset int_reset_b

* FEEDBACK CAPACITORS
xcfp1 sump outp cap_cmim w=5.72u l=5.72u
xcfp2 sump outp cap_cmim w=5.72u l=5.72u
xcfp3 sump outp cap_cmim w=5.72u l=5.72u
xcfp4 sump outp cap_cmim w=5.72u l=5.72u
xcfp5 sump outp cap_cmim w=5.72u l=5.72u
xcfp6 sump outp cap_cmim w=5.72u l=5.72u
xcfp7 sump outp cap_cmim w=5.72u l=5.72u
xcfp8 sump outp cap_cmim w=5.72u l=5.72u
xcfp9 sump outp cap_cmim w=5.72u l=5.72u
xcfp10 sump outp cap_cmim w=5.72u l=5.72u
xcfp11 sump outp cap_cmim w=5.72u l=5.72u
xcfp12 sump outp cap_cmim w=5.72u l=5.72u
xcfp13 sump outp cap_cmim w=5.72u l=5.72u
xcfp14 sump outp cap_cmim w=5.72u l=5.72u
xcfp15 sump outp cap_cmim w=5.72u l=5.72u
xcfp16 sump outp cap_cmim w=5.72u l=5.72u
xcfn1 sumn outn cap_cmim w=5.72u l=5.72u
xcfn2 sumn outn cap_cmim w=5.72u l=5.72u
xcfn3 sumn outn cap_cmim w=5.72u l=5.72u
xcfn4 sumn outn cap_cmim w=5.72u l=5.72u
xcfn5 sumn outn cap_cmim w=5.72u l=5.72u
xcfn6 sumn outn cap_cmim w=5.72u l=5.72u
xcfn7 sumn outn cap_cmim w=5.72u l=5.72u
xcfn8 sumn outn cap_cmim w=5.72u l=5.72u
xcfn9 sumn outn cap_cmim w=5.72u l=5.72u
xcfn10 sumn outn cap_cmim w=5.72u l=5.72u
xcfn11 sumn outn cap_cmim w=5.72u l=5.72u
xcfn12 sumn outn cap_cmim w=5.72u l=5.72u
xcfn13 sumn outn cap_cmim w=5.72u l=5.72u
xcfn14 sumn outn cap_cmim w=5.72u l=5.72u
xcfn15 sumn outn cap_cmim w=5.72u l=5.72u
xcfn16 sumn outn cap_cmim w=5.72u l=5.72u

* RESET
xmrsump sump int_reset vcmi vssa sg13_lv_nmos w=1u l=0.13u
xmrsumn sumn int_reset vcmi vssa sg13_lv_nmos w=1u l=0.13u
* Output short uses L = 0.5 um because short devices sit in weak inversion near 0.5 V at ss cold.
xmrshn outp int_reset outn vssa sg13_lv_nmos w=16u l=0.5u ng=2
xmrshp outp int_reset_b outn vdda sg13_lv_pmos w=32u l=0.5u ng=4
.ends integrator_feedback
