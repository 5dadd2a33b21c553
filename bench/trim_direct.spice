* trim pins straight from the code sources, for sweeps of the count finer than one code
* a buffer's gain turns every fraction of a count into a jump that ngspice solves by gmin stepping, while the
* pins' levels at whole counts are the rails that the buffers give
rdrive5 code5 trim5 1
rdrive4 code4 trim4 1
rdrive3 code3 trim3 1
rdrive2 code2 trim2 1
rdrive1 code1 trim1 1
rdrive0 code0 trim0 1
