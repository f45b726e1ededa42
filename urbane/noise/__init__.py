"""Read noise of the pipelined column after CDS, after section 5 of the pipeline row paper."""
