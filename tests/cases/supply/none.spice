* no cell: the stand-in detector holds what the bench needs of it
