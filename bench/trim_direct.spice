* trim pins straight from the code sources, for the codes and model benches
* the pins' levels at whole counts are the rails that the buffers give, with no buffer for Newton's method to cross
* when the count changes
rdrive5 code5 trim5 1
rdrive4 code4 trim4 1
rdrive3 code3 trim3 1
rdrive2 code2 trim2 1
rdrive1 code1 trim1 1
rdrive0 code0 trim0 1
