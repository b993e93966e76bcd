package empty_pkg;
endpackage
