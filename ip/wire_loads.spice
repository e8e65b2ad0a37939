* estimated wire loads until the buffer is drawn

.subckt wire_loads fa fb fc fd tn tp pu pd out vss
cfa fa vss 15f
cfb fb vss 15f
cfc fc vss 15f
cfd fd vss 15f
ctn tn vss 20f
ctp tp vss 20f
cpu pu vss 20f
cpd pd vss 20f
cout out vss 40f
.ends wire_loads
