* RESET INPUTS HELD LOW
Vlogic_low logic_low 0 0
Rrst0 logic_low rst0 1k
Rrst1 logic_low rst1 1k
Rrst2 logic_low rst2 1k
Rrst3 logic_low rst3 1k
Rrst4 logic_low rst4 1k
Rrst5 logic_low rst5 1k
Rrst6 logic_low rst6 1k
Rrst7 logic_low rst7 1k
Rrst8 logic_low rst8 1k
Rrst9 logic_low rst9 1k
Rrst10 logic_low rst10 1k
Rrst11 logic_low rst11 1k
Rrst12 logic_low rst12 1k
Rrst13 logic_low rst13 1k
Rrst14 logic_low rst14 1k
Rrst15 logic_low rst15 1k
