* passive low-pass of the cancellation loop, one rc line per output
.subckt lpf vss inp inn outp outn fast partial

* p line, 10 Mohm: 100 straight segments of 100 kohm joined on metal1 at alternate ends
xrp1 inp rp1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp3 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp4 rp3 rp4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp5 rp4 rp5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp6 rp5 rp6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp7 rp6 rp7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp8 rp7 rp8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp9 rp8 rp9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp10 rp9 rp10 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp11 rp10 rp11 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp12 rp11 rp12 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp13 rp12 rp13 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp14 rp13 rp14 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp15 rp14 rp15 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp16 rp15 rp16 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp17 rp16 rp17 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp18 rp17 rp18 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp19 rp18 rp19 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp20 rp19 rp20 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp21 rp20 rp21 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp22 rp21 rp22 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp23 rp22 rp23 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp24 rp23 rp24 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp25 rp24 rp25 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp26 rp25 rp26 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp27 rp26 rp27 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp28 rp27 rp28 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp29 rp28 rp29 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp30 rp29 rp30 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp31 rp30 rp31 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp32 rp31 rp32 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp33 rp32 rp33 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp34 rp33 rp34 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp35 rp34 rp35 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp36 rp35 rp36 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp37 rp36 rp37 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp38 rp37 rp38 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp39 rp38 rp39 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp40 rp39 rp40 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp41 rp40 rp41 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp42 rp41 rp42 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp43 rp42 rp43 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp44 rp43 rp44 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp45 rp44 rp45 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp46 rp45 rp46 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp47 rp46 rp47 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp48 rp47 rp48 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp49 rp48 rp49 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp50 rp49 rp50 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp51 rp50 rp51 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp52 rp51 rp52 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp53 rp52 rp53 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp54 rp53 rp54 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp55 rp54 rp55 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp56 rp55 rp56 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp57 rp56 rp57 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp58 rp57 rp58 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp59 rp58 rp59 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp60 rp59 rp60 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp61 rp60 rp61 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp62 rp61 rp62 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp63 rp62 rp63 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp64 rp63 rp64 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp65 rp64 rp65 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp66 rp65 rp66 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp67 rp66 rp67 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp68 rp67 rp68 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp69 rp68 rp69 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp70 rp69 rp70 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp71 rp70 rp71 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp72 rp71 rp72 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp73 rp72 rp73 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp74 rp73 rp74 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp75 rp74 rp75 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp76 rp75 rp76 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp77 rp76 rp77 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp78 rp77 rp78 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp79 rp78 rp79 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp80 rp79 rp80 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp81 rp80 rp81 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp82 rp81 rp82 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp83 rp82 rp83 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp84 rp83 rp84 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp85 rp84 rp85 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp86 rp85 rp86 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp87 rp86 rp87 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp88 rp87 rp88 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp89 rp88 rp89 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp90 rp89 rp90 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp91 rp90 rp91 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp92 rp91 rp92 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp93 rp92 rp93 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp94 rp93 rp94 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp95 rp94 rp95 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp96 rp95 rp96 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp97 rp96 partp vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp98 partp rp98 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp99 rp98 midp vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp100 midp outp vss sky130_fd_pr__res_high_po w=0.35 l=100

* n line, the mirror of the p line
xrn1 inn rn1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn2 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn3 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn4 rn3 rn4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn5 rn4 rn5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn6 rn5 rn6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn7 rn6 rn7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn8 rn7 rn8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn9 rn8 rn9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn10 rn9 rn10 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn11 rn10 rn11 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn12 rn11 rn12 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn13 rn12 rn13 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn14 rn13 rn14 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn15 rn14 rn15 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn16 rn15 rn16 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn17 rn16 rn17 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn18 rn17 rn18 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn19 rn18 rn19 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn20 rn19 rn20 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn21 rn20 rn21 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn22 rn21 rn22 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn23 rn22 rn23 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn24 rn23 rn24 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn25 rn24 rn25 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn26 rn25 rn26 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn27 rn26 rn27 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn28 rn27 rn28 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn29 rn28 rn29 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn30 rn29 rn30 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn31 rn30 rn31 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn32 rn31 rn32 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn33 rn32 rn33 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn34 rn33 rn34 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn35 rn34 rn35 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn36 rn35 rn36 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn37 rn36 rn37 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn38 rn37 rn38 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn39 rn38 rn39 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn40 rn39 rn40 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn41 rn40 rn41 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn42 rn41 rn42 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn43 rn42 rn43 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn44 rn43 rn44 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn45 rn44 rn45 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn46 rn45 rn46 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn47 rn46 rn47 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn48 rn47 rn48 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn49 rn48 rn49 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn50 rn49 rn50 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn51 rn50 rn51 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn52 rn51 rn52 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn53 rn52 rn53 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn54 rn53 rn54 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn55 rn54 rn55 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn56 rn55 rn56 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn57 rn56 rn57 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn58 rn57 rn58 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn59 rn58 rn59 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn60 rn59 rn60 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn61 rn60 rn61 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn62 rn61 rn62 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn63 rn62 rn63 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn64 rn63 rn64 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn65 rn64 rn65 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn66 rn65 rn66 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn67 rn66 rn67 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn68 rn67 rn68 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn69 rn68 rn69 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn70 rn69 rn70 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn71 rn70 rn71 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn72 rn71 rn72 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn73 rn72 rn73 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn74 rn73 rn74 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn75 rn74 rn75 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn76 rn75 rn76 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn77 rn76 rn77 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn78 rn77 rn78 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn79 rn78 rn79 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn80 rn79 rn80 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn81 rn80 rn81 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn82 rn81 rn82 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn83 rn82 rn83 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn84 rn83 rn84 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn85 rn84 rn85 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn86 rn85 rn86 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn87 rn86 rn87 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn88 rn87 rn88 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn89 rn88 rn89 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn90 rn89 rn90 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn91 rn90 rn91 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn92 rn91 rn92 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn93 rn92 rn93 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn94 rn93 rn94 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn95 rn94 rn95 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn96 rn95 rn96 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn97 rn96 partn vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn98 partn rn98 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn99 rn98 midn vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn100 midn outn vss sky130_fd_pr__res_high_po w=0.35 l=100

* bypass switches: the last segment (100 kohm) stays in while fast is high, the last three while only partial is
xmbp inp fast midp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn inn fast midn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp inp partial partp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn inn partial partn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 16 pF a side, a 3 x 3 array of 29.6 um units over its own line; the generator stops at 30 um
xcp1 outp vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xcp2 outp vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xcp3 outp vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xcp4 outp vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xcp5 outp vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xcp6 outp vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xcp7 outp vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xcp8 outp vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xcp9 outp vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xcn1 outn vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xcn2 outn vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xcn3 outn vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xcn4 outn vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xcn5 outn vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xcn6 outn vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xcn7 outn vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xcn8 outn vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xcn9 outn vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
.ends lpf
