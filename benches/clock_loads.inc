* next-stage loads of the clock generator's phases
cp1 p1 0 300f
cp2 p2 0 300f
cp1d p1d 0 150f
cp2d p2d 0 150f
cp1v p1v 0 60f
cp1s p1s 0 30f
cc1 c1 0 150f
cc2 c2 0 150f
crst rst 0 50f
