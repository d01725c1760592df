junk (x) {
  a : b;
}
