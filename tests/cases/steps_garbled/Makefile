all: build/b.out
build/b.out: ; cp $< $@
ifeq (
