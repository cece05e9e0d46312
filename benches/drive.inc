* SOURCE IMPEDANCE AND EDGE SHAPING
* A bench source reaches a macro pin through 1 kohm and a kit buffer on the
* bench's own driver supply, so the macro's supply current excludes the drivers.
.subckt bench_drive in out vdrv
rsource in mid 1k
xbuf out mid vdrv 0 sg13g2_buf_1
.ends bench_drive

.subckt bench_drive4 in out vdrv
rsource in mid 1k
xbuf out mid vdrv 0 sg13g2_buf_4
.ends bench_drive4
