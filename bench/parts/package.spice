* package model, 1 nH and 0.5 ohm in each supply lead between the board and the die's pins
.subckt package board_vdd board_vss vdd vss
lvdd board_vdd lead_vdd 1n
rvdd lead_vdd vdd 0.5
lvss board_vss lead_vss 1n
rvss lead_vss vss 0.5
.ends package
