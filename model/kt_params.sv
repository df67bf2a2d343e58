// model parameters: "name = value" lines in the file given by +kt_params=PATH
package kt_params_pkg;

  function automatic real kt_param(input string key);
    string path, line, name;
    real value;
    int fd;
    if (!$value$plusargs("kt_params=%s", path)) $fatal(1, "no +kt_params=PATH for %s", key);
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the parameter file %s", path);
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if ($sscanf(line, "%s = %f", name, value) == 2 && name == key) begin
        $fclose(fd);
        return value;
      end
    end
    $fclose(fd);
    $fatal(1, "no %s in %s", key, path);
    return 0.0;
  endfunction

endpackage
