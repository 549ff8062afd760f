.NOTINTERMEDIATE:
all: build/b.out

build/%.out: build/%.mid
	cp $< $@

build/%.mid: %.src
	mkdir -p build && cp $< $@
