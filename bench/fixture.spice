.include macro_fixture.spice
.include code.spice
.include trim_buffers.spice
